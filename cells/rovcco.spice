* rovcco: the channel's analog top, bias, frontend, trim_dac and cco
.subckt rovcco VDDA VSS INP INN IREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 RINGP RINGN
XBIAS VDDA VSS IREF VBP VCM bias
XFE VDDA VSS INP INN OUTP OUTN ICP ICN VCM VBP frontend
XDAC VDDA VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 ICP ICN IREF trim_dac
XCCO VDDA VSS ICP ICN RINGP RINGN cco
.ends rovcco
