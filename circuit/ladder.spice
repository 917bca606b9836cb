* craxo supply ladder

.subckt ladder LAD_CLK VDDH VDDM MID VSSM VDDL VSSL VSS

* Phase generator
* Thick-oxide gates keep the power-down leakage in the femtoamp range, where
* the thin-oxide cells leak nanoamps at the fast corner.
xclock_p clock_n LAD_CLK VDDH VDDH sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ 2x nmos for balanced edges
xclock_n clock_n LAD_CLK VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum thick oxide

* Cross-coupled NOR pair, phase A while LAD_CLK is low
xnor_a_p1 nor_a_mid LAD_CLK VDDH VDDH sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ series pull-up, slow edges suffice
xnor_a_p2 gate_a phase_b nor_a_mid VDDH sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ series pull-up
xnor_a_n1 gate_a LAD_CLK VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum thick oxide
xnor_a_n2 gate_a phase_b VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum thick oxide
xnor_b_p1 nor_b_mid clock_n VDDH VDDH sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ series pull-up
xnor_b_p2 gate_b phase_a nor_b_mid VDDH sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ series pull-up
xnor_b_n1 gate_b clock_n VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum thick oxide
xnor_b_n2 gate_b phase_a VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum thick oxide

* Phase drivers
* The true phase is taken after its complement and fed back, so every switch
* of one phase is off before the other phase starts to turn on.
xdrv_an_p phase_a_n gate_a VDDH VDDH sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ drives about 10 fF of gates
xdrv_an_n phase_a_n gate_a VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum thick oxide
xdrv_a_p phase_a phase_a_n VDDH VDDH sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ drives about 10 fF of gates
xdrv_a_n phase_a phase_a_n VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum thick oxide
xdrv_bn_p phase_b_n gate_b VDDH VDDH sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ drives about 15 fF of gates
xdrv_bn_n phase_b_n gate_b VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum thick oxide
xdrv_b_p phase_b phase_b_n VDDH VDDH sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ drives about 5 fF of gates
xdrv_b_n phase_b phase_b_n VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum thick oxide

* Medium ladder, VSS to VDDH in four steps
* Phase A puts flying capacitor k across levels k-1 and k, phase B across k and k+1.
xfly1 top1 bottom1 cap_cmim w=223.6u l=223.6u $ 75 pF
xs1_bottom_a bottom1 phase_a VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ thick oxide, off at zero gate drive, wide for its 0.4 V overdrive at the slow corner
xs1_top_a top1 phase_a VSSM VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 0.9 V of overdrive
xs1_bottom_b bottom1 phase_b VSSM VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 0.9 V of overdrive
xs1_top_b top1 phase_b_n MID VDDM sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 0.6 V of drive at MID, pairs with the nmos, 4x for the slow corner
xs1_top_bn top1 phase_b MID VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ conducts while MID is still low, 4x for the slow corner

xfly2 top2 bottom2 cap_cmim w=223.6u l=223.6u $ 75 pF
xs2_bottom_a bottom2 phase_a VSSM VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 0.9 V of overdrive
xs2_top_a top2 phase_a_n MID VDDM sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 0.6 V of drive at MID, 4x for the slow corner
xs2_top_an top2 phase_a MID VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ conducts while MID is still low, 4x for the slow corner
xs2_bottom_b bottom2 phase_b_n MID VDDM sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 0.6 V of drive at MID, 4x for the slow corner
xs2_bottom_bn bottom2 phase_b MID VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ conducts while MID is still low, 4x for the slow corner
xs2_top_b top2 phase_b_n VDDM VDDM sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 0.9 V of overdrive

xfly3 top3 bottom3 cap_cmim w=223.6u l=223.6u $ 75 pF
xs3_bottom_a bottom3 phase_a_n MID VDDM sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 0.6 V of drive at MID, 4x for the slow corner
xs3_bottom_an bottom3 phase_a MID VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ conducts while MID is still low, 4x for the slow corner
xs3_top_a top3 phase_a_n VDDM VDDH sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 0.9 V of overdrive
xs3_bottom_b bottom3 phase_b_n VDDM VDDM sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 0.9 V of overdrive
xs3_top_b top3 phase_b_n VDDH VDDH sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ thick oxide, off at zero gate drive, wide for its 0.4 V overdrive at the slow corner

* Low ladder, VSSM to VDDM in three steps
xfly4 top4 bottom4 cap_cmim w=228u l=228u $ 78 pF
xs4_bottom_a bottom4 phase_a VSSM VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 0.9 V of overdrive
xs4_top_a top4 phase_a VSSL VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 0.7 V of drive with body bias, 4x for the slow corner
xs4_bottom_b bottom4 phase_b VSSL VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 0.7 V of drive with body bias, 4x for the slow corner
xs4_top_b top4 phase_b_n VDDL VDDM sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 0.7 V of drive, 4x for the slow corner
xs4_top_bn top4 phase_b VDDL VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ conducts while VDDL is still low

xfly5 top5 bottom5 cap_cmim w=228u l=228u $ 78 pF
xs5_bottom_a bottom5 phase_a VSSL VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 0.7 V of drive with body bias, 4x for the slow corner
xs5_top_a top5 phase_a_n VDDL VDDM sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 0.7 V of drive, 4x for the slow corner
xs5_top_an top5 phase_a VDDL VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ conducts while VDDL is still low
xs5_bottom_b bottom5 phase_b_n VDDL VDDM sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 0.7 V of drive, 4x for the slow corner
xs5_bottom_bn bottom5 phase_b VDDL VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ conducts while VDDL is still low
xs5_top_b top5 phase_b_n VDDM VDDM sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 0.9 V of overdrive

* Rail reservoirs
xres_vssm VSSM VSS cap_cmim w=258.2u l=258.2u $ 100 pF
xres_mid MID VSS cap_cmim w=258.2u l=258.2u $ 100 pF
xres_vddm VDDM VSS cap_cmim w=258.2u l=258.2u $ 100 pF
xres_vssl VSSL VSS cap_cmim w=258.2u l=258.2u $ 100 pF
xres_vddl VDDL VSS cap_cmim w=258.2u l=258.2u $ 100 pF

* Bottom-plate parasitics
* The kit's MIM model leaves out the bottom plate to substrate. Its oxide term
* in the RF MIM model gives about 6 aF/um2, which is added here because it
* sets the bottom-plate share of the switching loss.
cpar1 bottom1 VSS 305f $ bottom-plate estimate, 50000 um2
cpar2 bottom2 VSS 305f $ bottom-plate estimate, 50000 um2
cpar3 bottom3 VSS 305f $ bottom-plate estimate, 50000 um2
cpar4 bottom4 VSS 317f $ bottom-plate estimate, 52000 um2
cpar5 bottom5 VSS 317f $ bottom-plate estimate, 52000 um2

* Wire loads
cw_clock_n clock_n VSS 1f $ wire load
cw_nor_a nor_a_mid VSS 0.5f $ wire load
cw_nor_b nor_b_mid VSS 0.5f $ wire load
cw_gate_a gate_a VSS 1f $ wire load
cw_gate_b gate_b VSS 1f $ wire load
cw_phase_a phase_a VSS 2f $ wire load
cw_phase_a_n phase_a_n VSS 2f $ wire load
cw_phase_b phase_b VSS 2f $ wire load
cw_phase_b_n phase_b_n VSS 2f $ wire load
cw_top1 top1 VSS 1f $ wire load
cw_top2 top2 VSS 1f $ wire load
cw_top3 top3 VSS 1f $ wire load
cw_top4 top4 VSS 1f $ wire load
cw_top5 top5 VSS 1f $ wire load
cw_bottom1 bottom1 VSS 1f $ wire load
cw_bottom2 bottom2 VSS 1f $ wire load
cw_bottom3 bottom3 VSS 1f $ wire load
cw_bottom4 bottom4 VSS 1f $ wire load
cw_bottom5 bottom5 VSS 1f $ wire load

.ends ladder
