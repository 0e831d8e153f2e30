* frontend: the drawn core with its feedback network, V-I degeneration and tails
.subckt frontend VDDA VSS INP INN OUTP OUTN ICP ICN VCM VBP
* the CMFB output drives the first-stage load gates: joined here, outside the drawn core
XCORE VDDA VSS INP INN OUTP OUTN SP SN ICP ICN VCM VBP VCMFB VCMFB core
XNET VDDA VSS INP INN OUTP OUTN SP SN VBP tia_network
* estimated wire load of the VCMFB-VLG join at the top level (labelled)
CWCM VCMFB VSS 50f
* estimated wire loads of the V-I drains to the ring mirrors and the DAC (labelled)
CWCP ICP VSS 100f
CWCN ICN VSS 100f
.ends frontend
