Second review of the plan
=========================

Cases found by reading the plan and the specification, entered here where they held for the plan, each with
what answers it in the project and its status. The project's table of the first review is docs/review.md.

Case 1: the two rings can lock together near zero input
-------------------------------------------------------

Both rings run near 0.7 MHz on the same VDDA, VSS and bias. An input of 1 nA separates them by only about
1.1 kHz (0.15 % of f0): a supply-coupled lock range of that size would read every input within +-1 nA as an
exact zero, a dead band far above the noise limit, and an ideal VDDA in every bench would hide it; a locked
pair would also read as a perfect trimmed offset.

Held for the plan: yes (no bench had a supply impedance, and no bench stepped inputs below 150 nA).

Answer: each ring has its own supply filter and its own bias branch inside the cco, and the lock bench
(benches/lock.sp, row ``ring_lock``) feeds the cco through 10 Ohm with no decoupling at the pin and checks
that the rings' frequency difference follows inputs of +-0.5, +-1 and +-2 nA (the least ratio of measured to
expected difference; a lock reads 0).

Status: fixed on the schematic. ``lock.track_min`` = 0.982 / 0.997 / 0.995 at tt / slow / fast (runs of the
deck outside signoff on the schematic; the row runs in CI).
