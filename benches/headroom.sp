lusca-power core and splitter headroom
* written by benches/headroom_deck.py from the cell files; do not edit
.include ../cells/lusca_split.spice
.include ../cells/lusca_core.spice

* supply, 5 uA bias sinks and the summing node held at VREF
Vdd vdd 0 {vdd}
Ibc ibc 0 5u
Ibs ibs 0 5u
Vsum sum 0 0.95
Iin 0 iin dc 0
Ciin iin 0 0.5p
Xs vdd 0 ibs iin x lusca_split
Xc vdd 0 ibc x sum lusca_core

.control
set num_threads=1

* print VDS - Vdsat in mV of every device at -10, 0 and +10 uA
foreach iin -10u 0 10u
  alter Iin dc=$iin
  op
  echo "input $iin"
  let margin = (abs(@m.xc.xm1_1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xc.xm1_1.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1000
  echo "margin xc.XM1_1" $&margin
  let margin = (abs(@m.xc.xm2_1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xc.xm2_1.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1000
  echo "margin xc.XM2_1" $&margin
  let margin = (abs(@m.xc.xm3_1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xc.xm3_1.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1000
  echo "margin xc.XM3_1" $&margin
  let margin = (abs(@m.xc.xm4_1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xc.xm4_1.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1000
  echo "margin xc.XM4_1" $&margin
  let margin = (abs(@m.xc.xm5_1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xc.xm5_1.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1000
  echo "margin xc.XM5_1" $&margin
  let margin = (abs(@m.xc.xn1.msky130_fd_pr__nfet_05v0_nvt[vds]) - abs(@m.xc.xn1.msky130_fd_pr__nfet_05v0_nvt[vdsat])) * 1000
  echo "margin xc.XN1" $&margin
  let margin = (abs(@m.xc.xn3.msky130_fd_pr__nfet_05v0_nvt[vds]) - abs(@m.xc.xn3.msky130_fd_pr__nfet_05v0_nvt[vdsat])) * 1000
  echo "margin xc.XN3" $&margin
  let margin = (abs(@m.xc.xn5.msky130_fd_pr__nfet_05v0_nvt[vds]) - abs(@m.xc.xn5.msky130_fd_pr__nfet_05v0_nvt[vdsat])) * 1000
  echo "margin xc.XN5" $&margin
  let margin = (abs(@m.xc.xn2.msky130_fd_pr__nfet_03v3_nvt[vds]) - abs(@m.xc.xn2.msky130_fd_pr__nfet_03v3_nvt[vdsat])) * 1000
  echo "margin xc.XN2" $&margin
  let margin = (abs(@m.xc.xn6.msky130_fd_pr__nfet_03v3_nvt[vds]) - abs(@m.xc.xn6.msky130_fd_pr__nfet_03v3_nvt[vdsat])) * 1000
  echo "margin xc.XN6" $&margin
  let margin = (abs(@m.xc.xp0_1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xc.xp0_1.msky130_fd_pr__pfet_01v8[vdsat])) * 1000
  echo "margin xc.XP0_1" $&margin
  let margin = (abs(@m.xc.xpf_1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xc.xpf_1.msky130_fd_pr__pfet_01v8[vdsat])) * 1000
  echo "margin xc.XPF_1" $&margin
  let margin = (abs(@m.xc.xpk1_1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xc.xpk1_1.msky130_fd_pr__pfet_01v8[vdsat])) * 1000
  echo "margin xc.XPK1_1" $&margin
  let margin = (abs(@m.xc.xpk2_1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xc.xpk2_1.msky130_fd_pr__pfet_01v8[vdsat])) * 1000
  echo "margin xc.XPK2_1" $&margin
  let margin = (abs(@m.xc.xc0_1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xc.xc0_1.msky130_fd_pr__pfet_01v8[vdsat])) * 1000
  echo "margin xc.XC0_1" $&margin
  let margin = (abs(@m.xc.xcf_1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xc.xcf_1.msky130_fd_pr__pfet_01v8[vdsat])) * 1000
  echo "margin xc.XCF_1" $&margin
  let margin = (abs(@m.xc.xck1_1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xc.xck1_1.msky130_fd_pr__pfet_01v8[vdsat])) * 1000
  echo "margin xc.XCK1_1" $&margin
  let margin = (abs(@m.xc.xck2_1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xc.xck2_1.msky130_fd_pr__pfet_01v8[vdsat])) * 1000
  echo "margin xc.XCK2_1" $&margin
  let margin = (abs(@m.xc.xpb.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xc.xpb.msky130_fd_pr__pfet_01v8[vdsat])) * 1000
  echo "margin xc.XPB" $&margin
  let margin = (abs(@m.xc.xnb.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xc.xnb.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
  echo "margin xc.XNB" $&margin
  let margin = (abs(@m.xc.xns.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xc.xns.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
  echo "margin xc.XNS" $&margin
  let margin = (abs(@m.xc.xpd.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xc.xpd.msky130_fd_pr__pfet_01v8[vdsat])) * 1000
  echo "margin xc.XPD" $&margin
  let margin = (abs(@m.xs.xp0.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xs.xp0.msky130_fd_pr__pfet_01v8[vdsat])) * 1000
  echo "margin xs.XP0" $&margin
  let margin = (abs(@m.xs.xc0.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xs.xc0.msky130_fd_pr__pfet_01v8[vdsat])) * 1000
  echo "margin xs.XC0" $&margin
  let margin = (abs(@m.xs.xpx.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xs.xpx.msky130_fd_pr__pfet_01v8[vdsat])) * 1000
  echo "margin xs.XPX" $&margin
  let margin = (abs(@m.xs.xcx.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xs.xcx.msky130_fd_pr__pfet_01v8[vdsat])) * 1000
  echo "margin xs.XCX" $&margin
  let margin = (abs(@m.xs.xpd.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xs.xpd.msky130_fd_pr__pfet_01v8[vdsat])) * 1000
  echo "margin xs.XPD" $&margin
  let margin = (abs(@m.xs.xcd.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xs.xcd.msky130_fd_pr__pfet_01v8[vdsat])) * 1000
  echo "margin xs.XCD" $&margin
  let margin = (abs(@m.xs.xpr.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xs.xpr.msky130_fd_pr__pfet_01v8[vdsat])) * 1000
  echo "margin xs.XPR" $&margin
  let margin = (abs(@m.xs.xcr.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xs.xcr.msky130_fd_pr__pfet_01v8[vdsat])) * 1000
  echo "margin xs.XCR" $&margin
  let margin = (abs(@m.xs.xpg.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xs.xpg.msky130_fd_pr__pfet_01v8[vdsat])) * 1000
  echo "margin xs.XPG" $&margin
  let margin = (abs(@m.xs.xng.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xs.xng.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
  echo "margin xs.XNG" $&margin
  let margin = (abs(@m.xs.xpq.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xs.xpq.msky130_fd_pr__pfet_01v8[vdsat])) * 1000
  echo "margin xs.XPQ" $&margin
  let margin = (abs(@m.xs.xnq.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xs.xnq.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
  echo "margin xs.XNQ" $&margin
  let margin = (abs(@m.xs.xnp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xs.xnp.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
  echo "margin xs.XNP" $&margin
  let margin = (abs(@m.xs.xpp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xs.xpp.msky130_fd_pr__pfet_01v8[vdsat])) * 1000
  echo "margin xs.XPP" $&margin
  let margin = (abs(@m.xs.xrc.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xs.xrc.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
  echo "margin xs.XRC" $&margin
  let margin = (abs(@m.xs.xrs.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xs.xrs.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
  echo "margin xs.XRS" $&margin
  let margin = (abs(@m.xs.xsk.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xs.xsk.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
  echo "margin xs.XSK" $&margin
  let margin = (abs(@m.xs.xgx.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xs.xgx.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
  echo "margin xs.XGX" $&margin
  let margin = (abs(@m.xs.xgd.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xs.xgd.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
  echo "margin xs.XGD" $&margin
  let margin = (abs(@m.xs.xnd.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xs.xnd.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1000
  echo "margin xs.XND" $&margin
end
.endc
.end
