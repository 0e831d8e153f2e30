* core: the drawn leaf cell, OTA, CMFB and V-I pair
.subckt core VDDA VSS INP INN OUTP OUTN SP SN ICP ICN VCM VBP VCMFB VLG
* VLG is a port of its own, joined to VCMFB in frontend, so the CM loop can be broken at the cell's edge
XOTA VDDA VSS INP INN OUTP OUTN VLG VBP ota
XCMFB VDDA VSS OUTP OUTN VCM VBP VCMFB cmfb
XVI OUTP OUTN SP SN ICP ICN vi_pair
.ends core
