* core: the drawn leaf cell, OTA, its CMFB and the V-I pair
* VCMFB (the CMFB output) and VLG (the first-stage load gates) are separate ports, joined in frontend,
* so that the common-mode loop can be broken at the cell's edge once the cell is extracted flat.
.subckt core VDDA VSS INP INN OUTP OUTN SP SN ICP ICN VCM VBP VCMFB VLG
XOTA VDDA VSS INP INN OUTP OUTN VLG VBP ota
XCMFB VDDA VSS OUTP OUTN VCM VBP VCMFB cmfb
XVI OUTP OUTN SP SN ICP ICN vi_pair
.ends core
