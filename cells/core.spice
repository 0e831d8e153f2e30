* core: the drawn core of the front end: OTA, its CMFB and the V-I pair (one leaf cell).
* IREF is an interface port with no connection inside: every source in the core is a VBP unit (see bias).
.subckt core VDDA VSS INP INN OUTP OUTN SP SN ICP ICN VCM VBP IREF
XOTA VDDA VSS INP INN OUTP OUTN VCMFB VBP ota
XCMFB VDDA VSS OUTP OUTN VCM VBP VCMFB cmfb
XVI OUTP OUTN SP SN ICP ICN vi_pair
.ends core
