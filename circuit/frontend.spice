* Crystal front end
.subckt frontend XIN FE EN MEDIUM VDDH VDDM VSSM VSS

* Decode the rail select
* Thick oxide keeps the decode at femtoamps while the block is off.
xmedn_p medium_n MEDIUM VDDH VDDH sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum thick oxide
xmedn_n medium_n MEDIUM VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum thick oxide
xenn_p en_n EN VDDH VDDH sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static
xenn_n en_n EN VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static
xhighn_p1 high_n EN VDDH VDDH sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ nand pull-up
xhighn_p2 high_n medium_n VDDH VDDH sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ nand pull-up
xhighn_n1 high_n EN high_stack VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ nand stack
xhighn_n2 high_stack medium_n VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ nand stack
xhigh_p high high_n VDDH VDDH sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static
xhigh_n high high_n VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static
xmedn1_p1 med_n EN VDDH VDDH sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ nand pull-up
xmedn1_p2 med_n MEDIUM VDDH VDDH sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ nand pull-up
xmedn1_n1 med_n EN med_stack VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ nand stack
xmedn1_n2 med_stack MEDIUM VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ nand stack
xmed_p med med_n VDDH VDDH sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static
xmed_n med med_n VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static
cwmedium_n medium_n VSS 1f $ wire load
cwen_n en_n VSS 1f $ wire load
cwhigh_n high_n VSS 1f $ wire load
cwhigh_stack high_stack VSS 0.5f $ wire load
cwhigh high VSS 1f $ wire load
cwmed_n med_n VSS 1f $ wire load
cwmed_stack med_stack VSS 0.5f $ wire load
cwmed med VSS 1f $ wire load

* Rail switches
* Every switch well sits at VDDH, so no junction forward-biases whichever pair is selected.
xtop_high top high_n VDDH VDDH sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ tens of nA at most, drop below a millivolt
xtop_med top med_n VDDM VDDH sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ only 0.9 V of gate drive
xbot_high bottom high VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ full gate drive
xbot_med bottom med VSSM VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 0.9 V of gate drive with body bias
cwtop top VSS 2f $ wire load
cwbottom bottom VSS 2f $ wire load

* Coupling and feedback capacitors
* The ratio sets a gain of four at 32 kHz, independent of the corner, so the
* qualification swing rests on the shaping hysteresis alone.
xcin XIN in cap_cmim w=11.5u l=11.5u $ 200 fF, large against the 15 fF core gates
xcfb amp in cap_cmim w=5.8u l=5.8u $ 50 fF, gain 4

* Pseudo-resistor
* Anti-parallel diode-connected pmos pairs, gigaohms near zero bias and a
* fast slew for a large start-up error. The devices are wide and short on
* purpose because their off current must swamp the junction and gate
* leakage of the input node, or the output settles away from the trip point.
* Two elements in series halve the swing across each, which keeps the
* 32 kHz output swing from rectifying into a bias shift.
xpr_a1 pr pr amp top sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 10 pA of zero-bias leakage, about 1.3 Gohm per element at typical
xpr_b1 amp amp pr top sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ mirror image of xpr_a1
xpr_a2 in in pr top sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ same as xpr_a1
xpr_b2 pr pr in top sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ same as xpr_a1
cwpr pr VSS 0.5f $ wire load
cwin in VSS 1f $ wire load

* Core inverter, double stacked
xcore_p1 core_p in top top sg13_lv_pmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ 2.5 nA self-biased on the medium pair, 75 nA on VDDH
xcore_p2 amp in core_p top sg13_lv_pmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ stacked for output resistance
xcore_n2 amp in core_n VSS sg13_lv_nmos w=0.15u l=24u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ stacked for output resistance
xcore_n1 core_n in bottom VSS sg13_lv_nmos w=0.15u l=24u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ trip about 0.23 V above VSSM, body effect
cwcore_p core_p VSS 0.5f $ wire load
cwcore_n core_n VSS 0.5f $ wire load
cwamp amp VSS 1f $ wire load

* Schmitt trigger
xsch_p1 sch_p amp top top sg13_lv_pmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ core sizes, so the thresholds center on the core trip point
xsch_p2 sch amp sch_p top sg13_lv_pmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ same
xsch_pf sch_p sch bottom top sg13_lv_pmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ hysteresis feedback
xsch_n2 sch amp sch_n VSS sg13_lv_nmos w=0.15u l=24u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ core sizes
xsch_n1 sch_n amp bottom VSS sg13_lv_nmos w=0.15u l=24u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ same
xsch_nf sch_n sch top VSS sg13_lv_nmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ hysteresis feedback
cwsch_p sch_p VSS 0.5f $ wire load
cwsch_n sch_n VSS 0.5f $ wire load
cwsch sch VSS 1f $ wire load

* Output inverters
xbuf_p fe_n sch top top sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, sharp input
xbuf_n fe_n sch bottom VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum
xout_p FE fe_n top top sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ drives one inverter input
xout_n FE fe_n bottom VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum
cwfe_n fe_n VSS 1f $ wire load

* Hold FE low while disabled
xhold FE en_n VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ thick oxide, no leak at the 0.3 V low level
.ends frontend
