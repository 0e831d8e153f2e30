* rovcco: the channel's analog top. bias + frontend + trim_dac + cco.
*   INP, INN: the sensor (Randles cell) between them; positive Iin flows out of the sensor into INP.
*   IREF: 1 uA from the bench into the bias cell's NMOS diode.
*   TRIM0..5: offset-binary trim code (32 mid-scale); a set bit steers its unit to ICP (raises CODE).
*   RINGP, RINGN: rail-to-rail ring outputs to rovcco_dig (positive Iin raises RINGP's frequency).
* Internal nets: OUTP, OUTN (TIA outputs), ICP, ICN (V-I drains = ring-mirror inputs, DAC units land here),
* VBP (PMOS unit gate), VCM (TIA output common-mode reference from the bottom-chain replica).
.subckt rovcco VDDA VSS INP INN IREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 RINGP RINGN
XBIAS VDDA VSS IREF VBP VCM bias
XFE VDDA VSS INP INN OUTP OUTN ICP ICN VCM VBP frontend
XDAC VDDA VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 ICP ICN IREF trim_dac
XCCO VDDA VSS ICP ICN RINGP RINGN cco
.ends rovcco
