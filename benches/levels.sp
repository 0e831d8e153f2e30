* levels: headroom margins of the front end at 0, +600 and -600 nA (design review R1)
* Each margin is Vds - Vds,sat in mV, grouped as the Levels table: top_* (V-I, OTA and CMFB tails),
* bot_vi_* (V-I device into the ring-mirror input), out_* (OTA output stage), ota_*, cmfb_* (the rest of the
* core). min_margin_mv is the least over every device and the three inputs.
* The core may be simulated as its flat extraction, whose devices carry no schematic names, so every Vds comes
* from node voltages and every core device's Vds,sat from a replica outside the core: the same kit device
* at the same current (diode-connected, bench current source), or the bias cell's PMOS unit for the unit
* sources. The V-I replicas carry the V-I currents measured at this operating point.
.include cells/bias.spice
.include cells/ota.spice
.include cells/cmfb.spice
.include cells/vi_pair.spice
.include cells/core.spice
.include cells/tia_network.spice
.include cells/frontend.spice
.include cells/ring_mirror.spice
.param iin=0
VSUP VSUP 0 {vdd}
RSUP VSUP VDDA 1
IREF VDDA IREF 1u
XB VDDA 0 IREF VBP VCM bias
XF VDDA 0 INP INN OUTP OUTN ICP ICN VCM VBP frontend
* ring-mirror inputs (real loads), outputs held at the rings' mean node voltage (1.0 V)
VMP ICP ICPM 0
VMN ICN ICNM 0
XRMP VDDA 0 ICPM IOP ring_mirror
XRMN VDDA 0 ICNM ION ring_mirror
VOP IOP 0 1.0
VON ION 0 1.0
* sensor: Iin flows out of the sensor into INP; Randles cell between INP and INN
IIN INN INP {iin}
RS INP C1 1k
RCT C1 INN 10meg
CDL C1 INN 100n

* REPLICAS FOR VDS,SAT (measurement only, not part of the channel)
* OTA input pair, 2 uA a device
XQPAIR QPAIR QPAIR VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=400 l=2 nf=20 ad=116 as=116 pd=811.6 ps=811.6
IQPAIR QPAIR 0 2u
* V-I pair at the measured ICP and ICN
XQVIP QVIP QVIP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=400 l=1 nf=20 ad=116 as=116 pd=811.6 ps=811.6
IQVIP QVIP 0 10u
XQVIN QVIN QVIN VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=400 l=1 nf=20 ad=116 as=116 pd=811.6 ps=811.6
IQVIN QVIN 0 10u
* CMFB error pair, 1 uA
XQCP QCP QCP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
IQCP QCP 0 1u
* OTA first-stage load, 3 uA
XQLD QLD QLD 0 0 sky130_fd_pr__nfet_01v8 w=12 l=8 nf=6 ad=3.48 as=3.48 pd=27.48 ps=27.48
IQLD VDDA QLD 3u
* OTA output-stage NMOS, 3 uA
XQOUT QOUT QOUT 0 0 sky130_fd_pr__nfet_01v8 w=30 l=1 nf=6 ad=8.7 as=8.7 pd=63.48 ps=63.48
IQOUT VDDA QOUT 3u


* CORE NODE PROBES (measurement only)
* The schematic names a core node xf.xcore.xota.cs and the extraction xf.xcore.xota_cs. Each name is tied
* to ground through 1 TOhm, so the absent one is a new node at 0 V and the sum of the two is the node itself.
RQotastS xf.xcore.xota.st 0 1T
RQotastE xf.xcore.xota_st 0 1T
RQotacsS xf.xcore.xota.cs 0 1T
RQotacsE xf.xcore.xota_cs 0 1T
RQotaa1S xf.xcore.xota.a1 0 1T
RQotaa1E xf.xcore.xota_a1 0 1T
RQotaa2S xf.xcore.xota.a2 0 1T
RQotaa2E xf.xcore.xota_a2 0 1T
RQotasl1S xf.xcore.xota.sl1 0 1T
RQotasl1E xf.xcore.xota_sl1 0 1T
RQotasl2S xf.xcore.xota.sl2 0 1T
RQotasl2E xf.xcore.xota_sl2 0 1T
RQotask1S xf.xcore.xota.sk1 0 1T
RQotask1E xf.xcore.xota_sk1 0 1T
RQotask2S xf.xcore.xota.sk2 0 1T
RQotask2E xf.xcore.xota_sk2 0 1T
RQotasopS xf.xcore.xota.sop 0 1T
RQotasopE xf.xcore.xota_sop 0 1T
RQotasonS xf.xcore.xota.son 0 1T
RQotasonE xf.xcore.xota_son 0 1T
RQcmfbstcS xf.xcore.xcmfb.stc 0 1T
RQcmfbstcE xf.xcore.xcmfb_stc 0 1T
RQcmfbctS xf.xcore.xcmfb.ct 0 1T
RQcmfbctE xf.xcore.xcmfb_ct 0 1T
RQcmfbe1S xf.xcore.xcmfb.e1 0 1T
RQcmfbe1E xf.xcore.xcmfb_e1 0 1T
RQcmfbe2S xf.xcore.xcmfb.e2 0 1T
RQcmfbe2E xf.xcore.xcmfb_e2 0 1T
RQcmfbdrS xf.xcore.xcmfb.dr 0 1T
RQcmfbdrE xf.xcore.xcmfb_dr 0 1T

.control
set num_threads=1
let minm = 10000
let lvs = vector(3)
let lvs[1] = 600e-9
let lvs[2] = -600e-9
let k = 0
foreach tag 0 p600 n600
  let iv = lvs[k]
  alterparam iin = $&iv
  let k = k + 1
  reset
  op
  let vcm_err = (v(outp)+v(outn))/2 - v(vcm)
  let isum = i(vmp) + i(vmn)
  if (abs(vcm_err) gt 0.05) | (isum lt 16u) | (isum gt 24u)
    echo "ERROR: Iin level $tag: output common mode or ICP+ICN out of window, no figure printed"
    print vcm_err isum
    quit 1
  end
  * V-I replicas at this level's currents
  let ivp = i(vmp)
  let ivn = i(vmn)
  alter iqvip dc = $&ivp
  alter iqvin dc = $&ivn
  * a new plot: the vectors above are gone, the circuit's state is the same
  op
  let dunit = abs(@m.xb.xmp1.msky130_fd_pr__pfet_01v8[vdsat])
  let dpair = abs(@m.xqpair.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let dvip = abs(@m.xqvip.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let dvin = abs(@m.xqvin.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let dcp = abs(@m.xqcp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let dld = abs(@m.xqld.msky130_fd_pr__nfet_01v8[vdsat])
  let dout = abs(@m.xqout.msky130_fd_pr__nfet_01v8[vdsat])
  * core nodes, whichever way the core is netlisted
  let ota_st = v(xf.xcore.xota.st) + v(xf.xcore.xota_st)
  let ota_cs = v(xf.xcore.xota.cs) + v(xf.xcore.xota_cs)
  let ota_a1 = v(xf.xcore.xota.a1) + v(xf.xcore.xota_a1)
  let ota_a2 = v(xf.xcore.xota.a2) + v(xf.xcore.xota_a2)
  let ota_sl1 = v(xf.xcore.xota.sl1) + v(xf.xcore.xota_sl1)
  let ota_sl2 = v(xf.xcore.xota.sl2) + v(xf.xcore.xota_sl2)
  let ota_sk1 = v(xf.xcore.xota.sk1) + v(xf.xcore.xota_sk1)
  let ota_sk2 = v(xf.xcore.xota.sk2) + v(xf.xcore.xota_sk2)
  let ota_sop = v(xf.xcore.xota.sop) + v(xf.xcore.xota_sop)
  let ota_son = v(xf.xcore.xota.son) + v(xf.xcore.xota_son)
  let cmfb_stc = v(xf.xcore.xcmfb.stc) + v(xf.xcore.xcmfb_stc)
  let cmfb_ct = v(xf.xcore.xcmfb.ct) + v(xf.xcore.xcmfb_ct)
  let cmfb_e1 = v(xf.xcore.xcmfb.e1) + v(xf.xcore.xcmfb_e1)
  let cmfb_e2 = v(xf.xcore.xcmfb.e2) + v(xf.xcore.xcmfb_e2)
  let cmfb_dr = v(xf.xcore.xcmfb.dr) + v(xf.xcore.xcmfb_dr)
  * both names absent (a renamed net): the nodes near VDDA would read 0 V
  if (ota_st lt 0.5) | (ota_sop lt 0.5) | (ota_son lt 0.5) | (cmfb_stc lt 0.5)
    echo "ERROR: Iin level $tag: a core node probe reads neither name, no figure printed"
    quit 1
  end
  let mg = vector(18)
  * top chain
  let mg[0] = (v(xf.xnet.stp) - v(xf.sp)) - abs(@m.xf.xnet.xmtp.msky130_fd_pr__pfet_01v8[vdsat])
  let mg[1] = (v(xf.xnet.stn) - v(xf.sn)) - abs(@m.xf.xnet.xmtn.msky130_fd_pr__pfet_01v8[vdsat])
  let mg[2] = (ota_st - ota_cs) - dunit
  let mg[3] = (cmfb_stc - cmfb_ct) - dunit
  * bottom chain
  let mg[4] = (v(xf.sp) - v(icp)) - dvip
  let mg[5] = (v(xf.sn) - v(icn)) - dvin
  * OTA
  let mg[6] = (ota_cs - ota_a1) - dpair
  let mg[7] = (ota_cs - ota_a2) - dpair
  let mg[8] = (ota_a1 - ota_sl1) - dld
  let mg[9] = (ota_a2 - ota_sl2) - dld
  let mg[10] = (ota_sk1 - ota_a1) - dunit
  let mg[11] = (ota_sk2 - ota_a2) - dunit
  * output stage
  let mg[12] = v(outp) - dout
  let mg[13] = v(outn) - dout
  let mg[14] = (ota_sop - v(outp)) - dunit
  let mg[15] = (ota_son - v(outn)) - dunit
  * CMFB error pair
  let mg[16] = (cmfb_e1 - v(xf.vcmfb)) - dcp
  let mg[17] = (cmfb_e2 - cmfb_dr) - dcp
  let mg = 1000*mg
  let j = 0
  foreach name top_vi_tail_p top_vi_tail_n top_ota_tail top_cmfb_tail bot_vi_p bot_vi_n ota_pair_1 ota_pair_2 ota_load_1 ota_load_2 ota_keep_1 ota_keep_2 out_n_p out_n_n out_p_p out_p_n cmfb_pair_1 cmfb_pair_2
    let m = mg[j]
    echo "{$name}_{$tag}_mv = $&m"
    if m lt minm
      let minm = m
    end
    let j = j + 1
  end
  * the architecture's form of the bottom line, V(gate) + |Vtp| - V(drain), from the V-I replicas
  let m = 1000*(v(outn) + abs(@m.xqvip.msky130_fd_pr__pfet_01v8_lvt[vth]) - v(icp))
  echo "vi_p_vt_{$tag}_mv = $&m"
  let m = 1000*(v(outp) + abs(@m.xqvin.msky130_fd_pr__pfet_01v8_lvt[vth]) - v(icn))
  echo "vi_n_vt_{$tag}_mv = $&m"
  let m = 1000*v(vcm)
  echo "vcm_{$tag}_mv = $&m"
  let m = 1000*((v(outp)+v(outn))/2 - v(vcm))
  echo "cm_err_{$tag}_mv = $&m"
end
echo "min_margin_mv = $&minm"
.endc
.end
