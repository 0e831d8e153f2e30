# rovcco design notes

Each design failure met on the way, with its cause and its fix. Newest last within each block.

## Logic and its interface to ngspice

- **Ring and clock edges counted twice in d_cosim.** A first interface check (two pulse sources as rings,
  0.8 and 0.64 MHz) gave VALID low and codes that came and went. Cause: the adc_bridge in front of d_cosim
  had a band between in_low and in_high, so every edge passed through X, and Icarus counts both 0->X and
  X->1 as rising edges: each ring and CLK edge counted twice, SUM doubled and left its window. Fix: one
  threshold, in_low = in_high = VDDA/2; the wrapper's header says so.
- **First Icarus case bench lagged by one sample.** The known-answer cases read CODE one CLK edge too early
  after each change of the rings. Cause: the sampler's latency is three edges (capture flop, sync flop,
  output register), not two. Fix: the cases wait four edges after a change; the wrapper's header states the
  latency.
- **A stopped ring could read as a good sample.** With one ring stopped, SUM = dP alone can lie inside its
  +-50 % window, and CODE then reads full scale (16 S0) with VALID high. Fix: VALID also needs each ring's
  count to be at least SUM_NOM / 8; an Icarus case covers it.
