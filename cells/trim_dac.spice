* trim_dac: 6-bit binary-weighted current-steering trim DAC
.subckt trim_dac VDDA VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 ICP ICN IREF
* REFERENCE
* IREF copy (interface: nfet_01v8 w=2 l=4 on IREF sinks ~1 uA)
XMNREF VBD IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* degenerated PMOS reference diode, 54 units (W = 54 x 7), same L as the bit sources
XMPREF VBD VBD SREF VDDA sky130_fd_pr__pfet_01v8 w=378 l=5 nf=54 ad=109.62 as=109.62 pd=756.58 ps=756.58
* R_ref = 32/54 of a segment: ~99.9 kOhm, 0.1 V at 1 uA
XRREF VDDA SREF VSS sky130_fd_pr__res_high_po w=0.35 l=106.3
* BIT 0: 1 unit (18.5 nA), 32 segments in series
* switch drive: TB0 = not TRIM0 (gates the ICP switch), TD0 = TRIM0 buffered (gates the ICN switch)
XMIP0A TB0 TRIM0 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIN0A TB0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIP0B TD0 TB0 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIN0B TD0 TB0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* source: 1 x W_u on VBD; W_u = 7 L = 5 puts every bit in the kit's widest bin, picked by total W
XMS0 X0 VBD S0 VDDA sky130_fd_pr__pfet_01v8 w=7 l=5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
* steering pair: TRIM0 high -> ICP; lvt keeps X at 0.5..0.8 V, leaving the source its headroom
XMSP0 ICP TB0 X0 VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSN0 ICN TD0 X0 VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* source resistor: 32 x segment (w=0.35 l=180, ~168.5 kOhm), 0.1 V at the unit density
XR0_1 VDDA R0_1 VSS sky130_fd_pr__res_high_po w=0.35 l=180
XR0_2 R0_1 R0_2 VSS sky130_fd_pr__res_high_po w=0.35 l=180
XR0_3 R0_2 R0_3 VSS sky130_fd_pr__res_high_po w=0.35 l=180
XR0_4 R0_3 R0_4 VSS sky130_fd_pr__res_high_po w=0.35 l=180
XR0_5 R0_4 R0_5 VSS sky130_fd_pr__res_high_po w=0.35 l=180
XR0_6 R0_5 R0_6 VSS sky130_fd_pr__res_high_po w=0.35 l=180
XR0_7 R0_6 R0_7 VSS sky130_fd_pr__res_high_po w=0.35 l=180
XR0_8 R0_7 R0_8 VSS sky130_fd_pr__res_high_po w=0.35 l=180
XR0_9 R0_8 R0_9 VSS sky130_fd_pr__res_high_po w=0.35 l=180
XR0_10 R0_9 R0_10 VSS sky130_fd_pr__res_high_po w=0.35 l=180
XR0_11 R0_10 R0_11 VSS sky130_fd_pr__res_high_po w=0.35 l=180
XR0_12 R0_11 R0_12 VSS sky130_fd_pr__res_high_po w=0.35 l=180
XR0_13 R0_12 R0_13 VSS sky130_fd_pr__res_high_po w=0.35 l=180
XR0_14 R0_13 R0_14 VSS sky130_fd_pr__res_high_po w=0.35 l=180
XR0_15 R0_14 R0_15 VSS sky130_fd_pr__res_high_po w=0.35 l=180
XR0_16 R0_15 R0_16 VSS sky130_fd_pr__res_high_po w=0.35 l=180
XR0_17 R0_16 R0_17 VSS sky130_fd_pr__res_high_po w=0.35 l=180
XR0_18 R0_17 R0_18 VSS sky130_fd_pr__res_high_po w=0.35 l=180
XR0_19 R0_18 R0_19 VSS sky130_fd_pr__res_high_po w=0.35 l=180
XR0_20 R0_19 R0_20 VSS sky130_fd_pr__res_high_po w=0.35 l=180
XR0_21 R0_20 R0_21 VSS sky130_fd_pr__res_high_po w=0.35 l=180
XR0_22 R0_21 R0_22 VSS sky130_fd_pr__res_high_po w=0.35 l=180
XR0_23 R0_22 R0_23 VSS sky130_fd_pr__res_high_po w=0.35 l=180
XR0_24 R0_23 R0_24 VSS sky130_fd_pr__res_high_po w=0.35 l=180
XR0_25 R0_24 R0_25 VSS sky130_fd_pr__res_high_po w=0.35 l=180
XR0_26 R0_25 R0_26 VSS sky130_fd_pr__res_high_po w=0.35 l=180
XR0_27 R0_26 R0_27 VSS sky130_fd_pr__res_high_po w=0.35 l=180
XR0_28 R0_27 R0_28 VSS sky130_fd_pr__res_high_po w=0.35 l=180
XR0_29 R0_28 R0_29 VSS sky130_fd_pr__res_high_po w=0.35 l=180
XR0_30 R0_29 R0_30 VSS sky130_fd_pr__res_high_po w=0.35 l=180
XR0_31 R0_30 R0_31 VSS sky130_fd_pr__res_high_po w=0.35 l=180
XR0_32 R0_31 S0 VSS sky130_fd_pr__res_high_po w=0.35 l=180
* BIT 1: 2 units (37 nA), 16 segments in series
* switch drive: TB1 = not TRIM1 (gates the ICP switch), TD1 = TRIM1 buffered (gates the ICN switch)
XMIP1A TB1 TRIM1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIN1A TB1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIP1B TD1 TB1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIN1B TD1 TB1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* source: 2 x W_u on VBD
XMS1 X1 VBD S1 VDDA sky130_fd_pr__pfet_01v8 w=14 l=5 nf=2 ad=4.06 as=4.06 pd=28.58 ps=28.58
* steering pair: TRIM1 high -> ICP
XMSP1 ICP TB1 X1 VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSN1 ICN TD1 X1 VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* source resistor: 16 x segment (w=0.35 l=180)
XR1_1 VDDA R1_1 VSS sky130_fd_pr__res_high_po w=0.35 l=180
XR1_2 R1_1 R1_2 VSS sky130_fd_pr__res_high_po w=0.35 l=180
XR1_3 R1_2 R1_3 VSS sky130_fd_pr__res_high_po w=0.35 l=180
XR1_4 R1_3 R1_4 VSS sky130_fd_pr__res_high_po w=0.35 l=180
XR1_5 R1_4 R1_5 VSS sky130_fd_pr__res_high_po w=0.35 l=180
XR1_6 R1_5 R1_6 VSS sky130_fd_pr__res_high_po w=0.35 l=180
XR1_7 R1_6 R1_7 VSS sky130_fd_pr__res_high_po w=0.35 l=180
XR1_8 R1_7 R1_8 VSS sky130_fd_pr__res_high_po w=0.35 l=180
XR1_9 R1_8 R1_9 VSS sky130_fd_pr__res_high_po w=0.35 l=180
XR1_10 R1_9 R1_10 VSS sky130_fd_pr__res_high_po w=0.35 l=180
XR1_11 R1_10 R1_11 VSS sky130_fd_pr__res_high_po w=0.35 l=180
XR1_12 R1_11 R1_12 VSS sky130_fd_pr__res_high_po w=0.35 l=180
XR1_13 R1_12 R1_13 VSS sky130_fd_pr__res_high_po w=0.35 l=180
XR1_14 R1_13 R1_14 VSS sky130_fd_pr__res_high_po w=0.35 l=180
XR1_15 R1_14 R1_15 VSS sky130_fd_pr__res_high_po w=0.35 l=180
XR1_16 R1_15 S1 VSS sky130_fd_pr__res_high_po w=0.35 l=180
* BIT 2: 4 units (74 nA), 8 segments in series
* switch drive: TB2 = not TRIM2 (gates the ICP switch), TD2 = TRIM2 buffered (gates the ICN switch)
XMIP2A TB2 TRIM2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIN2A TB2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIP2B TD2 TB2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIN2B TD2 TB2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* source: 4 x W_u on VBD
XMS2 X2 VBD S2 VDDA sky130_fd_pr__pfet_01v8 w=28 l=5 nf=4 ad=8.12 as=8.12 pd=56.58 ps=56.58
* steering pair: TRIM2 high -> ICP
XMSP2 ICP TB2 X2 VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSN2 ICN TD2 X2 VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* source resistor: 8 x segment (w=0.35 l=180)
XR2_1 VDDA R2_1 VSS sky130_fd_pr__res_high_po w=0.35 l=180
XR2_2 R2_1 R2_2 VSS sky130_fd_pr__res_high_po w=0.35 l=180
XR2_3 R2_2 R2_3 VSS sky130_fd_pr__res_high_po w=0.35 l=180
XR2_4 R2_3 R2_4 VSS sky130_fd_pr__res_high_po w=0.35 l=180
XR2_5 R2_4 R2_5 VSS sky130_fd_pr__res_high_po w=0.35 l=180
XR2_6 R2_5 R2_6 VSS sky130_fd_pr__res_high_po w=0.35 l=180
XR2_7 R2_6 R2_7 VSS sky130_fd_pr__res_high_po w=0.35 l=180
XR2_8 R2_7 S2 VSS sky130_fd_pr__res_high_po w=0.35 l=180
* BIT 3: 8 units (148 nA), 4 segments in series
* switch drive: TB3 = not TRIM3 (gates the ICP switch), TD3 = TRIM3 buffered (gates the ICN switch)
XMIP3A TB3 TRIM3 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIN3A TB3 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIP3B TD3 TB3 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIN3B TD3 TB3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* source: 8 x W_u on VBD
XMS3 X3 VBD S3 VDDA sky130_fd_pr__pfet_01v8 w=56 l=5 nf=8 ad=16.24 as=16.24 pd=112.58 ps=112.58
* steering pair: TRIM3 high -> ICP
XMSP3 ICP TB3 X3 VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSN3 ICN TD3 X3 VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* source resistor: 4 x segment (w=0.35 l=180)
XR3_1 VDDA R3_1 VSS sky130_fd_pr__res_high_po w=0.35 l=180
XR3_2 R3_1 R3_2 VSS sky130_fd_pr__res_high_po w=0.35 l=180
XR3_3 R3_2 R3_3 VSS sky130_fd_pr__res_high_po w=0.35 l=180
XR3_4 R3_3 S3 VSS sky130_fd_pr__res_high_po w=0.35 l=180
* BIT 4: 16 units (296 nA), 2 segments in series
* switch drive: TB4 = not TRIM4 (gates the ICP switch), TD4 = TRIM4 buffered (gates the ICN switch)
XMIP4A TB4 TRIM4 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIN4A TB4 TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIP4B TD4 TB4 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIN4B TD4 TB4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* source: 16 x W_u on VBD
XMS4 X4 VBD S4 VDDA sky130_fd_pr__pfet_01v8 w=112 l=5 nf=16 ad=32.48 as=32.48 pd=224.58 ps=224.58
* steering pair: TRIM4 high -> ICP
XMSP4 ICP TB4 X4 VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSN4 ICN TD4 X4 VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* source resistor: 2 x segment (w=0.35 l=180)
XR4_1 VDDA R4_1 VSS sky130_fd_pr__res_high_po w=0.35 l=180
XR4_2 R4_1 S4 VSS sky130_fd_pr__res_high_po w=0.35 l=180
* BIT 5: 32 units (592 nA), 1 segment in series
* switch drive: TB5 = not TRIM5 (gates the ICP switch), TD5 = TRIM5 buffered (gates the ICN switch)
XMIP5A TB5 TRIM5 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIN5A TB5 TRIM5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIP5B TD5 TB5 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIN5B TD5 TB5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* source: 32 x W_u on VBD
XMS5 X5 VBD S5 VDDA sky130_fd_pr__pfet_01v8 w=224 l=5 nf=32 ad=64.96 as=64.96 pd=448.58 ps=448.58
* steering pair: TRIM5 high -> ICP
XMSP5 ICP TB5 X5 VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSN5 ICN TD5 X5 VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* source resistor: 1 x segment (w=0.35 l=180)
XR5_1 VDDA S5 VSS sky130_fd_pr__res_high_po w=0.35 l=180
.ends trim_dac
