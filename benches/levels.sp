* levels: headroom margins of the front end (the architecture, section Levels; design review R1)
* At the deck's corner, .op at Iin = 0, +600 nA and -600 nA. Every margin is printed in mV as
* Vds - Vds,sat of the device (Vds,sat from the model's vdsat), grouped as the Levels table:
*   top_*  : top chain (V-I tails, OTA and CMFB tails) ; bot_vi_* : bottom chain, V-I device into the
*   ring-mirror input ; out_* : OTA output stage ; ota_*, cmfb_* : the other devices of the core.
* vi_*_vt: the same V-I devices in the architecture's form V(gate) + |Vtp| - V(drain) (information,
* not in the minimum). min_margin_mv: the smallest margin over all devices and all three inputs.
* Before measuring, each operating point is checked: output common mode within 50 mV of VCM and
* ICP + ICN within 16..24 uA; otherwise no figure is printed and the run fails.
* Device parameters are read by name (@m...[vdsat]): this deck needs the schematic netlist.
.include cells/bias.spice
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
.control
set num_threads=1
let minm = 10000
* ---- Iin = 0
alterparam iin=0
reset
op
let vcm_err = (v(outp)+v(outn))/2 - v(vcm)
let isum = i(vmp) + i(vmn)
if (abs(vcm_err) gt 0.05) | (isum lt 16u) | (isum gt 24u)
  echo "ERROR: Iin = 0: output common mode or ICP+ICN out of window, no figure printed"
  print vcm_err isum
  quit 1
end
let m = 1000*((v(xf.xnet.stp) - v(xf.sp)) - abs(@m.xf.xnet.xmtp.msky130_fd_pr__pfet_01v8[vdsat]))
echo "top_vi_tail_p_0_mv = $&m"
if m lt minm
  let minm = m
end
let m = 1000*((v(xf.xnet.stn) - v(xf.sn)) - abs(@m.xf.xnet.xmtn.msky130_fd_pr__pfet_01v8[vdsat]))
echo "top_vi_tail_n_0_mv = $&m"
if m lt minm
  let minm = m
end
let m = 1000*((v(xf.xcore.xota.st) - v(xf.xcore.xota.cs)) - abs(@m.xf.xcore.xota.xmt.msky130_fd_pr__pfet_01v8[vdsat]))
echo "top_ota_tail_0_mv = $&m"
if m lt minm
  let minm = m
end
let m = 1000*((v(xf.xcore.xcmfb.stc) - v(xf.xcore.xcmfb.ct)) - abs(@m.xf.xcore.xcmfb.xmt.msky130_fd_pr__pfet_01v8[vdsat]))
echo "top_cmfb_tail_0_mv = $&m"
if m lt minm
  let minm = m
end
let m = 1000*((v(xf.sp) - v(icp)) - abs(@m.xf.xcore.xvi.xmvp.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "bot_vi_p_0_mv = $&m"
if m lt minm
  let minm = m
end
let m = 1000*((v(xf.sn) - v(icn)) - abs(@m.xf.xcore.xvi.xmvn.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "bot_vi_n_0_mv = $&m"
if m lt minm
  let minm = m
end
let m = 1000*((v(xf.xcore.xota.cs) - v(xf.xcore.xota.a1)) - abs(@m.xf.xcore.xota.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "ota_pair_1_0_mv = $&m"
if m lt minm
  let minm = m
end
let m = 1000*((v(xf.xcore.xota.cs) - v(xf.xcore.xota.a2)) - abs(@m.xf.xcore.xota.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "ota_pair_2_0_mv = $&m"
if m lt minm
  let minm = m
end
let m = 1000*((v(xf.xcore.xota.a1) - v(xf.xcore.xota.sl1)) - abs(@m.xf.xcore.xota.xml1.msky130_fd_pr__nfet_01v8[vdsat]))
echo "ota_load_1_0_mv = $&m"
if m lt minm
  let minm = m
end
let m = 1000*((v(xf.xcore.xota.a2) - v(xf.xcore.xota.sl2)) - abs(@m.xf.xcore.xota.xml2.msky130_fd_pr__nfet_01v8[vdsat]))
echo "ota_load_2_0_mv = $&m"
if m lt minm
  let minm = m
end
let m = 1000*((v(xf.xcore.xota.sk1) - v(xf.xcore.xota.a1)) - abs(@m.xf.xcore.xota.xmk1.msky130_fd_pr__pfet_01v8[vdsat]))
echo "ota_keep_1_0_mv = $&m"
if m lt minm
  let minm = m
end
let m = 1000*((v(xf.xcore.xota.sk2) - v(xf.xcore.xota.a2)) - abs(@m.xf.xcore.xota.xmk2.msky130_fd_pr__pfet_01v8[vdsat]))
echo "ota_keep_2_0_mv = $&m"
if m lt minm
  let minm = m
end
let m = 1000*((v(outp) - 0) - abs(@m.xf.xcore.xota.xmn2p.msky130_fd_pr__nfet_01v8[vdsat]))
echo "out_n_p_0_mv = $&m"
if m lt minm
  let minm = m
end
let m = 1000*((v(outn) - 0) - abs(@m.xf.xcore.xota.xmn2n.msky130_fd_pr__nfet_01v8[vdsat]))
echo "out_n_n_0_mv = $&m"
if m lt minm
  let minm = m
end
let m = 1000*((v(xf.xcore.xota.sop) - v(outp)) - abs(@m.xf.xcore.xota.xmp2p.msky130_fd_pr__pfet_01v8[vdsat]))
echo "out_p_p_0_mv = $&m"
if m lt minm
  let minm = m
end
let m = 1000*((v(xf.xcore.xota.son) - v(outn)) - abs(@m.xf.xcore.xota.xmp2n.msky130_fd_pr__pfet_01v8[vdsat]))
echo "out_p_n_0_mv = $&m"
if m lt minm
  let minm = m
end
let m = 1000*((v(xf.xcore.xcmfb.e1) - v(xf.vcmfb)) - abs(@m.xf.xcore.xcmfb.xmc1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "cmfb_pair_1_0_mv = $&m"
if m lt minm
  let minm = m
end
let m = 1000*((v(xf.xcore.xcmfb.e2) - v(xf.xcore.xcmfb.dr)) - abs(@m.xf.xcore.xcmfb.xmc2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "cmfb_pair_2_0_mv = $&m"
if m lt minm
  let minm = m
end
let m = 1000*(v(outn) + abs(@m.xf.xcore.xvi.xmvp.msky130_fd_pr__pfet_01v8_lvt[vth]) - v(icp))
echo "vi_p_vt_0_mv = $&m"
let m = 1000*(v(outp) + abs(@m.xf.xcore.xvi.xmvn.msky130_fd_pr__pfet_01v8_lvt[vth]) - v(icn))
echo "vi_n_vt_0_mv = $&m"
let vcmv = 1000*v(vcm)
echo "vcm_0_mv = $&vcmv"
let cme = 1000*vcm_err
echo "cm_err_0_mv = $&cme"
* ---- Iin = 600n
alterparam iin=600n
reset
op
let vcm_err = (v(outp)+v(outn))/2 - v(vcm)
let isum = i(vmp) + i(vmn)
if (abs(vcm_err) gt 0.05) | (isum lt 16u) | (isum gt 24u)
  echo "ERROR: Iin = 600n: output common mode or ICP+ICN out of window, no figure printed"
  print vcm_err isum
  quit 1
end
let m = 1000*((v(xf.xnet.stp) - v(xf.sp)) - abs(@m.xf.xnet.xmtp.msky130_fd_pr__pfet_01v8[vdsat]))
echo "top_vi_tail_p_p600_mv = $&m"
if m lt minm
  let minm = m
end
let m = 1000*((v(xf.xnet.stn) - v(xf.sn)) - abs(@m.xf.xnet.xmtn.msky130_fd_pr__pfet_01v8[vdsat]))
echo "top_vi_tail_n_p600_mv = $&m"
if m lt minm
  let minm = m
end
let m = 1000*((v(xf.xcore.xota.st) - v(xf.xcore.xota.cs)) - abs(@m.xf.xcore.xota.xmt.msky130_fd_pr__pfet_01v8[vdsat]))
echo "top_ota_tail_p600_mv = $&m"
if m lt minm
  let minm = m
end
let m = 1000*((v(xf.xcore.xcmfb.stc) - v(xf.xcore.xcmfb.ct)) - abs(@m.xf.xcore.xcmfb.xmt.msky130_fd_pr__pfet_01v8[vdsat]))
echo "top_cmfb_tail_p600_mv = $&m"
if m lt minm
  let minm = m
end
let m = 1000*((v(xf.sp) - v(icp)) - abs(@m.xf.xcore.xvi.xmvp.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "bot_vi_p_p600_mv = $&m"
if m lt minm
  let minm = m
end
let m = 1000*((v(xf.sn) - v(icn)) - abs(@m.xf.xcore.xvi.xmvn.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "bot_vi_n_p600_mv = $&m"
if m lt minm
  let minm = m
end
let m = 1000*((v(xf.xcore.xota.cs) - v(xf.xcore.xota.a1)) - abs(@m.xf.xcore.xota.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "ota_pair_1_p600_mv = $&m"
if m lt minm
  let minm = m
end
let m = 1000*((v(xf.xcore.xota.cs) - v(xf.xcore.xota.a2)) - abs(@m.xf.xcore.xota.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "ota_pair_2_p600_mv = $&m"
if m lt minm
  let minm = m
end
let m = 1000*((v(xf.xcore.xota.a1) - v(xf.xcore.xota.sl1)) - abs(@m.xf.xcore.xota.xml1.msky130_fd_pr__nfet_01v8[vdsat]))
echo "ota_load_1_p600_mv = $&m"
if m lt minm
  let minm = m
end
let m = 1000*((v(xf.xcore.xota.a2) - v(xf.xcore.xota.sl2)) - abs(@m.xf.xcore.xota.xml2.msky130_fd_pr__nfet_01v8[vdsat]))
echo "ota_load_2_p600_mv = $&m"
if m lt minm
  let minm = m
end
let m = 1000*((v(xf.xcore.xota.sk1) - v(xf.xcore.xota.a1)) - abs(@m.xf.xcore.xota.xmk1.msky130_fd_pr__pfet_01v8[vdsat]))
echo "ota_keep_1_p600_mv = $&m"
if m lt minm
  let minm = m
end
let m = 1000*((v(xf.xcore.xota.sk2) - v(xf.xcore.xota.a2)) - abs(@m.xf.xcore.xota.xmk2.msky130_fd_pr__pfet_01v8[vdsat]))
echo "ota_keep_2_p600_mv = $&m"
if m lt minm
  let minm = m
end
let m = 1000*((v(outp) - 0) - abs(@m.xf.xcore.xota.xmn2p.msky130_fd_pr__nfet_01v8[vdsat]))
echo "out_n_p_p600_mv = $&m"
if m lt minm
  let minm = m
end
let m = 1000*((v(outn) - 0) - abs(@m.xf.xcore.xota.xmn2n.msky130_fd_pr__nfet_01v8[vdsat]))
echo "out_n_n_p600_mv = $&m"
if m lt minm
  let minm = m
end
let m = 1000*((v(xf.xcore.xota.sop) - v(outp)) - abs(@m.xf.xcore.xota.xmp2p.msky130_fd_pr__pfet_01v8[vdsat]))
echo "out_p_p_p600_mv = $&m"
if m lt minm
  let minm = m
end
let m = 1000*((v(xf.xcore.xota.son) - v(outn)) - abs(@m.xf.xcore.xota.xmp2n.msky130_fd_pr__pfet_01v8[vdsat]))
echo "out_p_n_p600_mv = $&m"
if m lt minm
  let minm = m
end
let m = 1000*((v(xf.xcore.xcmfb.e1) - v(xf.vcmfb)) - abs(@m.xf.xcore.xcmfb.xmc1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "cmfb_pair_1_p600_mv = $&m"
if m lt minm
  let minm = m
end
let m = 1000*((v(xf.xcore.xcmfb.e2) - v(xf.xcore.xcmfb.dr)) - abs(@m.xf.xcore.xcmfb.xmc2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "cmfb_pair_2_p600_mv = $&m"
if m lt minm
  let minm = m
end
let m = 1000*(v(outn) + abs(@m.xf.xcore.xvi.xmvp.msky130_fd_pr__pfet_01v8_lvt[vth]) - v(icp))
echo "vi_p_vt_p600_mv = $&m"
let m = 1000*(v(outp) + abs(@m.xf.xcore.xvi.xmvn.msky130_fd_pr__pfet_01v8_lvt[vth]) - v(icn))
echo "vi_n_vt_p600_mv = $&m"
let vcmv = 1000*v(vcm)
echo "vcm_p600_mv = $&vcmv"
let cme = 1000*vcm_err
echo "cm_err_p600_mv = $&cme"
* ---- Iin = -600n
alterparam iin=-600n
reset
op
let vcm_err = (v(outp)+v(outn))/2 - v(vcm)
let isum = i(vmp) + i(vmn)
if (abs(vcm_err) gt 0.05) | (isum lt 16u) | (isum gt 24u)
  echo "ERROR: Iin = -600n: output common mode or ICP+ICN out of window, no figure printed"
  print vcm_err isum
  quit 1
end
let m = 1000*((v(xf.xnet.stp) - v(xf.sp)) - abs(@m.xf.xnet.xmtp.msky130_fd_pr__pfet_01v8[vdsat]))
echo "top_vi_tail_p_n600_mv = $&m"
if m lt minm
  let minm = m
end
let m = 1000*((v(xf.xnet.stn) - v(xf.sn)) - abs(@m.xf.xnet.xmtn.msky130_fd_pr__pfet_01v8[vdsat]))
echo "top_vi_tail_n_n600_mv = $&m"
if m lt minm
  let minm = m
end
let m = 1000*((v(xf.xcore.xota.st) - v(xf.xcore.xota.cs)) - abs(@m.xf.xcore.xota.xmt.msky130_fd_pr__pfet_01v8[vdsat]))
echo "top_ota_tail_n600_mv = $&m"
if m lt minm
  let minm = m
end
let m = 1000*((v(xf.xcore.xcmfb.stc) - v(xf.xcore.xcmfb.ct)) - abs(@m.xf.xcore.xcmfb.xmt.msky130_fd_pr__pfet_01v8[vdsat]))
echo "top_cmfb_tail_n600_mv = $&m"
if m lt minm
  let minm = m
end
let m = 1000*((v(xf.sp) - v(icp)) - abs(@m.xf.xcore.xvi.xmvp.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "bot_vi_p_n600_mv = $&m"
if m lt minm
  let minm = m
end
let m = 1000*((v(xf.sn) - v(icn)) - abs(@m.xf.xcore.xvi.xmvn.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "bot_vi_n_n600_mv = $&m"
if m lt minm
  let minm = m
end
let m = 1000*((v(xf.xcore.xota.cs) - v(xf.xcore.xota.a1)) - abs(@m.xf.xcore.xota.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "ota_pair_1_n600_mv = $&m"
if m lt minm
  let minm = m
end
let m = 1000*((v(xf.xcore.xota.cs) - v(xf.xcore.xota.a2)) - abs(@m.xf.xcore.xota.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "ota_pair_2_n600_mv = $&m"
if m lt minm
  let minm = m
end
let m = 1000*((v(xf.xcore.xota.a1) - v(xf.xcore.xota.sl1)) - abs(@m.xf.xcore.xota.xml1.msky130_fd_pr__nfet_01v8[vdsat]))
echo "ota_load_1_n600_mv = $&m"
if m lt minm
  let minm = m
end
let m = 1000*((v(xf.xcore.xota.a2) - v(xf.xcore.xota.sl2)) - abs(@m.xf.xcore.xota.xml2.msky130_fd_pr__nfet_01v8[vdsat]))
echo "ota_load_2_n600_mv = $&m"
if m lt minm
  let minm = m
end
let m = 1000*((v(xf.xcore.xota.sk1) - v(xf.xcore.xota.a1)) - abs(@m.xf.xcore.xota.xmk1.msky130_fd_pr__pfet_01v8[vdsat]))
echo "ota_keep_1_n600_mv = $&m"
if m lt minm
  let minm = m
end
let m = 1000*((v(xf.xcore.xota.sk2) - v(xf.xcore.xota.a2)) - abs(@m.xf.xcore.xota.xmk2.msky130_fd_pr__pfet_01v8[vdsat]))
echo "ota_keep_2_n600_mv = $&m"
if m lt minm
  let minm = m
end
let m = 1000*((v(outp) - 0) - abs(@m.xf.xcore.xota.xmn2p.msky130_fd_pr__nfet_01v8[vdsat]))
echo "out_n_p_n600_mv = $&m"
if m lt minm
  let minm = m
end
let m = 1000*((v(outn) - 0) - abs(@m.xf.xcore.xota.xmn2n.msky130_fd_pr__nfet_01v8[vdsat]))
echo "out_n_n_n600_mv = $&m"
if m lt minm
  let minm = m
end
let m = 1000*((v(xf.xcore.xota.sop) - v(outp)) - abs(@m.xf.xcore.xota.xmp2p.msky130_fd_pr__pfet_01v8[vdsat]))
echo "out_p_p_n600_mv = $&m"
if m lt minm
  let minm = m
end
let m = 1000*((v(xf.xcore.xota.son) - v(outn)) - abs(@m.xf.xcore.xota.xmp2n.msky130_fd_pr__pfet_01v8[vdsat]))
echo "out_p_n_n600_mv = $&m"
if m lt minm
  let minm = m
end
let m = 1000*((v(xf.xcore.xcmfb.e1) - v(xf.vcmfb)) - abs(@m.xf.xcore.xcmfb.xmc1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "cmfb_pair_1_n600_mv = $&m"
if m lt minm
  let minm = m
end
let m = 1000*((v(xf.xcore.xcmfb.e2) - v(xf.xcore.xcmfb.dr)) - abs(@m.xf.xcore.xcmfb.xmc2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "cmfb_pair_2_n600_mv = $&m"
if m lt minm
  let minm = m
end
let m = 1000*(v(outn) + abs(@m.xf.xcore.xvi.xmvp.msky130_fd_pr__pfet_01v8_lvt[vth]) - v(icp))
echo "vi_p_vt_n600_mv = $&m"
let m = 1000*(v(outp) + abs(@m.xf.xcore.xvi.xmvn.msky130_fd_pr__pfet_01v8_lvt[vth]) - v(icn))
echo "vi_n_vt_n600_mv = $&m"
let vcmv = 1000*v(vcm)
echo "vcm_n600_mv = $&vcmv"
let cme = 1000*vcm_err
echo "cm_err_n600_mv = $&cme"
echo "min_margin_mv = $&minm"
.endc
.end
