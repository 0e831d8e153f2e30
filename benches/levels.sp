* levels: headroom margins of the front end and the ring mirrors at 0, +600 and -600 nA, trim codes 0 and 63
* Each margin is Vds - Vds,sat in mV, grouped as the Levels table: top_* (V-I, OTA and CMFB tails),
* bot_vi_* (V-I device into the ring-mirror input), out_* (OTA output stage), ota_*, cmfb_* (the rest of the
* core), mir_* (ring-mirror output devices). Each name carries the trim code and the input level, as in
* bot_vi_p_c63_p600_mv. min_margin_mv is the least over every device, both codes and the three inputs.
* The core may be simulated as its flat extraction, whose devices carry no schematic names, so every Vds comes
* from node voltages and every core device's Vds,sat from a replica outside the core: the same kit device
* at the same current (diode-connected, bench current source), or the bias cell's PMOS unit for the unit
* sources. The V-I and mirror-output replicas carry the currents measured at this operating point.
* The trim DAC adds its 63 units to ICP (code 63) or to ICN (code 0). The ring-mirror outputs are held at
* the rings' own virtual ground (VG): for each code a short transient runs one ring pair (cco, each ring
* fed through its own mirror) per input level at that level's ICP and ICN, and VG is averaged over three
* whole periods of each ring.
* Window: every margin of the top chain falls one to one with VCM and every margin of the bottom chain
* rises with it, so ceiling_mv = VCM + the least top margin and floor_mv = VCM - the least bottom margin
* (worst case over codes and levels), window_mv = ceiling_mv - floor_mv.
.include cells/bias.spice
.include cells/ota.spice
.include cells/cmfb.spice
.include cells/vi_pair.spice
.include cells/core.spice
.include cells/tia_network.spice
.include cells/frontend.spice
.include cells/trim_dac.spice
.include cells/ring_mirror.spice
.include cells/ring.spice
.include cells/cco.spice
.csparam vddc={vdd}
.csparam vthc={vdd/2}
VSUP VSUP 0 {vdd}
RSUP VSUP VDDA 1
IREF VDDA IREF 1u
XB VDDA 0 IREF VBP VCM bias
XF VDDA 0 INP INN OUTP OUTN ICP ICN VCM VBP frontend
* trim DAC on the V-I drains, every bit at VTR through 10 kOhm (0: code 0, VDDA: code 63)
VTR TV 0 0
RT0 TV T0 10k
RT1 TV T1 10k
RT2 TV T2 10k
RT3 TV T3 10k
RT4 TV T4 10k
RT5 TV T5 10k
XDAC VDDA 0 T0 T1 T2 T3 T4 T5 ICP ICN IREF trim_dac
* ring-mirror inputs (real loads), outputs held at the rings' virtual ground
VMP ICP ICPM 0
VMN ICN ICNM 0
XRMP VDDA 0 ICPM IOP ring_mirror
XRMN VDDA 0 ICNM ION ring_mirror
VOP IOP 0 1.0
VON ION 0 1.0
* sensor: Iin flows out of the sensor into INP; Randles cell between INP and INN
IIN INN INP 0
RS INP C1 1k
RCT C1 INN 10meg
CDL C1 INN 100n

* RING PAIRS FOR VG (measurement only): one a level, fed with that level's ICP and ICN in the transient
* (10 uA each in the .op runs, where they sit at their DC point and touch nothing else)
IR0P VDDA R0P 10u
IR0N VDDA R0N 10u
XR0 VDDA 0 R0P R0N Q0P Q0N cco
IR1P VDDA R1P 10u
IR1N VDDA R1N 10u
XR1 VDDA 0 R1P R1N Q1P Q1N cco
IR2P VDDA R2P 10u
IR2N VDDA R2N 10u
XR2 VDDA 0 R2P R2N Q2P Q2N cco
CQ0P Q0P 0 10f
CQ0N Q0N 0 10f
CQ1P Q1P 0 10f
CQ1N Q1N 0 10f
CQ2P Q2P 0 10f
CQ2N Q2N 0 10f
.ic v(xr0.xringp.n1)=0 v(xr0.xringp.n2)={vdd} v(xr0.xringn.n1)=0 v(xr0.xringn.n2)={vdd}
+ v(xr1.xringp.n1)=0 v(xr1.xringp.n2)={vdd} v(xr1.xringn.n1)=0 v(xr1.xringn.n2)={vdd}
+ v(xr2.xringp.n1)=0 v(xr2.xringp.n2)={vdd} v(xr2.xringn.n1)=0 v(xr2.xringn.n2)={vdd}

* REPLICAS FOR VDS,SAT (measurement only, not part of the channel)
* OTA input pair, 2 uA a device
XQPAIR QPAIR QPAIR VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=400 l=2 nf=20 ad=116 as=116 pd=811.6 ps=811.6
IQPAIR QPAIR 0 2u
* V-I pair at the measured ICP and ICN (current-controlled sources copy them)
XQVIP QVIP QVIP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=400 l=1 nf=20 ad=116 as=116 pd=811.6 ps=811.6
FQVIP QVIP 0 VMP 1
XQVIN QVIN QVIN VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=400 l=1 nf=20 ad=116 as=116 pd=811.6 ps=811.6
FQVIN QVIN 0 VMN 1
* CMFB error pair, 1 uA
XQCP QCP QCP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
IQCP QCP 0 1u
* OTA first-stage load, 3 uA
XQLD QLD QLD 0 0 sky130_fd_pr__nfet_01v8 w=9 l=6 nf=6 ad=2.61 as=2.61 pd=21.48 ps=21.48
IQLD VDDA QLD 3u
* OTA output-stage NMOS, 3 uA
XQOUT QOUT QOUT 0 0 sky130_fd_pr__nfet_01v8 w=30 l=1 nf=6 ad=8.7 as=8.7 pd=63.48 ps=63.48
IQOUT VDDA QOUT 3u
* ring-mirror output units with their source resistors, at the measured output currents
XQMP QMP QMP QMPS 0 sky130_fd_pr__nfet_01v8_lvt w=80 l=8 nf=16 ad=23.2 as=23.2 pd=160.6 ps=160.6
XRQMP QMPS 0 0 sky130_fd_pr__res_high_po w=2 l=110
FQMP VDDA QMP VOP -1
XQMN QMN QMN QMNS 0 sky130_fd_pr__nfet_01v8_lvt w=80 l=8 nf=16 ad=23.2 as=23.2 pd=160.6 ps=160.6
XRQMN QMNS 0 0 sky130_fd_pr__res_high_po w=2 l=110
FQMN VDDA QMN VON -1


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
let ceilm = 10000
let floorm = -10000
let vcm0 = 0
let lvs = vector(3)
let lvs[1] = 600e-9
let lvs[2] = -600e-9
* ICP and ICN a level: entries 0-2 at code 0, 3-5 at code 63
let icps = vector(6)
let icns = vector(6)
* the ring runs: the code-0 currents (ICP at 0-2, ICN at 3-5) and their VG
let ipts = vector(6)
let vpts = vector(6)
let vth = vthc

* LEVEL CURRENTS
let k = 0
foreach code 0 63
  if $code = 0
    alter vtr dc = 0
  else
    alter vtr dc = $&vddc
  end
  foreach tag 0 p600 n600
    let iv = lvs[k % 3]
    alter iin dc = $&iv
    op
    let vcm_err = (v(outp)+v(outn))/2 - v(vcm)
    let isum = i(vmp) + i(vmn)
    if (abs(vcm_err) gt 0.05) | (isum lt 16u) | (isum gt 24u)
      echo "ERROR: code $code, Iin level $tag: output common mode or ICP+ICN out of window, no figure printed"
      print vcm_err isum
      quit 1
    end
    let icps[k] = i(vmp)
    let icns[k] = i(vmn)
    let k = k + 1
  end
end

* RING VIRTUAL GROUNDS
* One transient at the six code-0 currents; code 63 swaps the DAC's 63 units between ICP and ICN, so its
* currents fall on or within a percent of these, and its VG is interpolated linearly between them (held at
* the end value outside their span).
let k = 0
while k lt 3
  let ipts[k] = icps[k]
  let ipts[k+3] = icns[k]
  let k = k + 1
end
let a = ipts[0]
alter ir0p dc = $&a
let a = ipts[3]
alter ir0n dc = $&a
let a = ipts[1]
alter ir1p dc = $&a
let a = ipts[4]
alter ir1n dc = $&a
let a = ipts[2]
alter ir2p dc = $&a
let a = ipts[5]
alter ir2n dc = $&a
save q0p q0n q1p q1n q2p q2n xr0.xringp.vg xr0.xringn.vg xr1.xringp.vg xr1.xringn.vg xr2.xringp.vg xr2.xringn.vg
* VG to about 1 mV at reltol 1e-3 (against 1e-4), at a quarter of the time points
option reltol=1e-3
tran 20n 24u
option reltol=1e-4
* the save list would hold for the .op runs below too
delete all
let k = 0
foreach r 0 1 2
  * guards: a measure that did not run leaves these, and the check below stops the run
  let ta = -1
  let tb = -1
  meas tran ta when v(q{$r}p)=$&vth rise=2
  meas tran tb when v(q{$r}p)=$&vth rise=5
  if (ta lt 0) | (tb le ta)
    echo "ERROR: ring pair $r: ring P did not run three periods in 24 us, no figure printed"
    quit 1
  end
  meas tran vgavg avg v(xr{$r}.xringp.vg) from=$&ta to=$&tb
  let vpts[k] = vgavg
  let ta = -1
  let tb = -1
  meas tran ta when v(q{$r}n)=$&vth rise=2
  meas tran tb when v(q{$r}n)=$&vth rise=5
  if (ta lt 0) | (tb le ta)
    echo "ERROR: ring pair $r: ring N did not run three periods in 24 us, no figure printed"
    quit 1
  end
  meas tran vgavg avg v(xr{$r}.xringn.vg) from=$&ta to=$&tb
  let vpts[k+3] = vgavg
  let k = k + 1
end

* MARGINS
let k = 0
foreach code 0 63
  if $code = 0
    alter vtr dc = 0
  else
    alter vtr dc = $&vddc
  end
  foreach tag 0 p600 n600
    * VG of each side at its current: the nearest run below and above, linear between them
    let vgs = vector(2)
    let side = 0
    while side lt 2
      if side = 0
        let x = icps[k]
      else
        let x = icns[k]
      end
      let ilo = -1
      let ihi = 1
      let vlo = 0
      let vhi = 0
      let q = 0
      while q lt 6
        if (ipts[q] le x) & (ipts[q] gt ilo)
          let ilo = ipts[q]
          let vlo = vpts[q]
        end
        if (ipts[q] ge x) & (ipts[q] lt ihi)
          let ihi = ipts[q]
          let vhi = vpts[q]
        end
        let q = q + 1
      end
      if ilo lt 0
        let vgs[side] = vhi
      else
        if ihi gt 0.5
          let vgs[side] = vlo
        else
          if ihi gt ilo
            let vgs[side] = vlo + (vhi - vlo)*(x - ilo)/(ihi - ilo)
          else
            let vgs[side] = vlo
          end
        end
      end
      let side = side + 1
    end
    let iv = lvs[k % 3]
    alter iin dc = $&iv
    let a = vgs[0]
    alter vop dc = $&a
    let a = vgs[1]
    alter von dc = $&a
    op
    let vcm_err = (v(outp)+v(outn))/2 - v(vcm)
    let isum = i(vmp) + i(vmn)
    if (abs(vcm_err) gt 0.05) | (isum lt 16u) | (isum gt 24u)
      echo "ERROR: code $code, Iin level $tag: output common mode or ICP+ICN out of window, no figure printed"
      quit 1
    end
    let dunit = abs(@m.xb.xmp1.msky130_fd_pr__pfet_01v8[vdsat])
    let dpair = abs(@m.xqpair.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    let dvip = abs(@m.xqvip.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    let dvin = abs(@m.xqvin.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    let dcp = abs(@m.xqcp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    let dld = abs(@m.xqld.msky130_fd_pr__nfet_01v8[vdsat])
    let dout = abs(@m.xqout.msky130_fd_pr__nfet_01v8[vdsat])
    let dmp = abs(@m.xqmp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
    let dmn = abs(@m.xqmn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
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
      echo "ERROR: code $code, Iin level $tag: a core node probe reads neither name, no figure printed"
      quit 1
    end
    let mg = vector(20)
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
    * ring-mirror outputs at VG
    let mg[18] = (v(iop) - v(xrmp.so)) - dmp
    let mg[19] = (v(ion) - v(xrmn.so)) - dmn
    let mg = 1000*mg
    let j = 0
    let topc = 10000
    let botc = 10000
    foreach name top_vi_tail_p top_vi_tail_n top_ota_tail top_cmfb_tail bot_vi_p bot_vi_n ota_pair_1 ota_pair_2 ota_load_1 ota_load_2 ota_keep_1 ota_keep_2 out_n_p out_n_n out_p_p out_p_n cmfb_pair_1 cmfb_pair_2 mir_p mir_n
      let m = mg[j]
      echo "{$name}_c{$code}_{$tag}_mv = $&m"
      if m lt minm
        let minm = m
      end
      * margins that fall with VCM (tails, output PMOS) and that rise with it (V-I and pair drains, output NMOS)
      if (j lt 4) | (j eq 14) | (j eq 15)
        if m lt topc
          let topc = m
        end
      end
      if (j eq 4) | (j eq 5) | (j eq 6) | (j eq 7) | (j eq 12) | (j eq 13) | (j eq 16) | (j eq 17)
        if m lt botc
          let botc = m
        end
      end
      let j = j + 1
    end
    let vcmmv = 1000*v(vcm)
    if vcmmv + topc lt ceilm
      let ceilm = vcmmv + topc
    end
    if vcmmv - botc gt floorm
      let floorm = vcmmv - botc
    end
    if ($code = 0) & (k = 0)
      let vcm0 = vcmmv
    end
    * the architecture's form of the bottom line, V(gate) + |Vtp| - V(drain), from the V-I replicas
    let m = 1000*(v(outn) + abs(@m.xqvip.msky130_fd_pr__pfet_01v8_lvt[vth]) - v(icp))
    echo "vi_p_vt_c{$code}_{$tag}_mv = $&m"
    let m = 1000*(v(outp) + abs(@m.xqvin.msky130_fd_pr__pfet_01v8_lvt[vth]) - v(icn))
    echo "vi_n_vt_c{$code}_{$tag}_mv = $&m"
    let m = 1000*v(iop)
    echo "vg_p_c{$code}_{$tag}_mv = $&m"
    let m = 1000*v(ion)
    echo "vg_n_c{$code}_{$tag}_mv = $&m"
    echo "vcm_c{$code}_{$tag}_mv = $&vcmmv"
    let m = 1000*vcm_err
    echo "cm_err_c{$code}_{$tag}_mv = $&m"
    let k = k + 1
  end
end
let window = ceilm - floorm
echo "vcm_mv = $&vcm0"
echo "ceiling_mv = $&ceilm"
echo "floor_mv = $&floorm"
echo "window_mv = $&window"
echo "min_margin_mv = $&minm"
.endc
.end
