* Crystal front end
.subckt frontend XIN FE EN MEDIUM NBIAS PBIAS VDDH VDDM VSSM VSS

* Decode the rail select
* Thick oxide keeps the decode at femtoamps while the block is off.
xmedn_p medium_n MEDIUM VDDH VDDH sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum thick oxide
xmedn_n medium_n MEDIUM VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xenn_p en_n EN VDDH VDDH sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xenn_n en_n EN VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xhighn_p1 high_n EN VDDH VDDH sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xhighn_p2 high_n medium_n VDDH VDDH sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xhighn_n1 high_n EN high_stack VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xhighn_n2 high_stack medium_n VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xhigh_p high high_n VDDH VDDH sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xhigh_n high high_n VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmedn1_p1 med_n EN VDDH VDDH sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmedn1_p2 med_n MEDIUM VDDH VDDH sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmedn1_n1 med_n EN med_stack VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmedn1_n2 med_stack MEDIUM VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmed_p med med_n VDDH VDDH sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmed_n med med_n VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
cwmedium_n medium_n VSS 1f
cwen_n en_n VSS 1f
cwhigh_n high_n VSS 1f
cwhigh_stack high_stack VSS 0.5f
cwhigh high VSS 1f
cwmed_n med_n VSS 1f
cwmed_stack med_stack VSS 0.5f
cwmed med VSS 1f

* Rail switches
* Every switch well sits at VDDH, so no junction forward-biases while the medium pair is at 0 V.
xtop_high top high_n VDDH VDDH sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ a few uA on VDDH, drop of millivolts
xtop_med top med_n VDDM VDDH sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ only 0.9 V of gate drive
xbot_high bottom high VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ full gate drive
xbot_med bottom med VSSM VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 0.9 V of gate drive with body bias
cwtop top VSS 3f
cwbottom bottom VSS 3f

* Starving of the gain stage
* Each header copies the bias diode once and each footer carries twice the
* header capacity, so on the medium pair the header always sets the
* current and the nmos inputs alone carry the signal. Replicas in every
* stage then share one trip point.
xhead1a top1 PBIAS top top sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ 1:1 copy of the bias diode
xhead1b top1 PBIAS top top sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ second copy, 1.2 nA in all
xfoot1a bot1 NBIAS bottom VSS sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ 1:1 copy
xfoot1b bot1 NBIAS bottom VSS sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfoot1c bot1 NBIAS bottom VSS sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfoot1d bot1 NBIAS bottom VSS sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ 4x, stays in triode

* Rail bias on VDDH
* Each stage has its own bypass straight to the rails, because the comparator
* current changes with its state and on the shared rails moved the gain
* stage's bias point by 30 mV at every edge.
xbyp1_p top1 high_n VDDH VDDH sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbyp1_n bot1 high VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
cwtop1 top1 VSS 1f
cwbot1 bot1 VSS 1f

* Coupling capacitor
xcin XIN in cap_cmim w=10u l=10u $ 150 fF against about 12 fF of gate

* Pseudo-resistor
* Two anti-parallel pairs in series, so each element sees half the output
* swing. The devices are narrow and long, so that at the fast corner the
* string stays well above the coupling capacitor's 32 kHz impedance, and the
* settling switches below bring the bias in on VDDH. Each well is
* tied to its own source, since a well at the rail raises the threshold.
xpr_a1 pr pr amp amp sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpr_b1 amp amp pr pr sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpr_a2 in in pr pr sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpr_b2 pr pr in in sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
cwpr pr VSS 0.5f
cwin in VSS 1f

* Input reference on VDDH
* A diode-connected copy of the load sits at the gain stage's own trip point
* and carries no signal, so the settling switches below see only the input
* swing. It runs on VDDH alone.
xref_p1 ref_p ref top1 top sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ same devices as the load
xref_p2 ref ref ref_p top sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xref_n2 ref ref ref_n VSS sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xref_n1 ref_n ref ref_foot VSS sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xref_foot ref_foot high bot1 VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ off on the medium pair
cwref ref VSS 1f
cwref_p ref_p VSS 0.5f
cwref_n ref_n VSS 0.5f
cwref_foot ref_foot VSS 0.5f

* Settling switches
* Enabling on VDDH kicks the N gate up and the P gate down through the
* capacitors, and each gate then relaxes through its diode into ref. Each
* diode current falls as n Vt Ckick / t whatever the corner, so the input
* time constant grows as roughly t/8 from the enable. The input therefore
* follows XIN's DC while the start-up inverter moves it over the first
* cycles, and passes the signal soon after. The N and P switches are sized
* to conduct equally at ref, so their rectification of the input swing cancels. A
* single switch, or one that returned the input to amp, pulled the input
* bias by a large part of the swing.
xkick_n high settle_n cap_cmim w=10u l=10u $ about 150 fF, as the coupling capacitor
xdiode_n settle_n settle_n ref VSS sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsettle_n in settle_n ref VSS sg13_lv_nmos w=0.45u l=1u as=0.153p ad=0.153p ps=1.58u pd=1.58u $ 3x the diode
xhold_n settle_n high_n VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkick_p high_n settle_p cap_cmim w=10u l=10u $ matched to the N kick
xdiode_p settle_p settle_p ref VDDH sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsettle_p in settle_p ref VDDH sg13_lv_pmos w=0.45u l=1u as=0.153p ad=0.153p ps=1.58u pd=1.58u $ 3x the diode
xhold_p settle_p high VDDH VDDH sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
cwsettle_n settle_n VSS 0.5f
cwsettle_p settle_p VSS 0.5f

* Gain stage, double stacked
xcore_p1 core_p in top1 top sg13_lv_pmos w=0.45u l=0.5u as=0.153p ad=0.153p ps=1.58u pd=1.58u $ short and wide, carries the header current at slow
xcore_p2 amp in core_p top sg13_lv_pmos w=0.45u l=0.5u as=0.153p ad=0.153p ps=1.58u pd=1.58u
xcore_n2 amp in core_n VSS sg13_lv_nmos w=0.45u l=1u as=0.153p ad=0.153p ps=1.58u pd=1.58u $ weak inversion at 1.2 nA
xcore_n1 core_n in bot1 VSS sg13_lv_nmos w=0.45u l=1u as=0.153p ad=0.153p ps=1.58u pd=1.58u
cwcore_p core_p VSS 0.5f
cwcore_n core_n VSS 0.5f

* Diode-connected load
* A one-third replica of the gain stage with its input on the output.
* The gain is the width ratio, 3, on both rail pairs and at every corner.
xload_p1 load_p amp top1 top sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xload_p2 amp amp load_p top sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xload_n2 amp amp load_n VSS sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xload_n1 load_n amp bot1 VSS sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
cwload_p load_p VSS 0.5f
cwload_n load_n VSS 0.5f
cwamp amp VSS 1f

* Starving of the shaping stages
xhead2a top2 PBIAS top top sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ same current density as the gain stage
xhead2b top2 PBIAS top top sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfoot2a bot2 NBIAS bottom VSS sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfoot2b bot2 NBIAS bottom VSS sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfoot2c bot2 NBIAS bottom VSS sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfoot2d bot2 NBIAS bottom VSS sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xbyp2_p top2 high_n VDDH VDDH sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbyp2_n bot2 high VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xhead3a top3 PBIAS top top sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ edge rate matched to the second stage
xhead3b top3 PBIAS top top sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfoot3a bot3 NBIAS bottom VSS sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfoot3b bot3 NBIAS bottom VSS sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfoot3c bot3 NBIAS bottom VSS sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfoot3d bot3 NBIAS bottom VSS sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xbyp3_p top3 high_n VDDH VDDH sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbyp3_n bot3 high VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
cwtop2 top2 VSS 1f
cwbot2 bot2 VSS 1f
cwtop3 top3 VSS 1f
cwbot3 bot3 VSS 1f

* Comparator, a replica of the gain stage with its load
xsch_p1 sch_p amp top2 top sg13_lv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ gain stage plus load, so the trip points match
xsch_p2 sch amp sch_p top sg13_lv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xsch_n2 sch amp sch_n VSS sg13_lv_nmos w=0.6u l=1u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xsch_n1 sch_n amp bot2 VSS sg13_lv_nmos w=0.6u l=1u as=0.204p ad=0.204p ps=1.88u pd=1.88u
cwsch_p sch_p VSS 0.5f
cwsch_n sch_n VSS 0.5f
cwsch sch VSS 1f

* Hysteresis, on VDDH only
xhys_n hys_top sch sch_n VSS sg13_lv_nmos w=0.15u l=2.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ sets the falling threshold
xhys_p hys_bot sch sch_p top sg13_lv_pmos w=0.35u l=0.5u as=0.119p ad=0.119p ps=1.38u pd=1.38u $ sets the rising threshold
xhys_top hys_top high_n VDDH VDDH sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ wide, so the falling threshold holds at slow
xhys_bot hys_bot high VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
cwhys_top hys_top VSS 0.5f
cwhys_bot hys_bot VSS 0.5f

* Edge stage
* Both shaping stages are header-limited on their rising edge, so every FE
* edge passes exactly one slow transition and the duty cycle keeps its balance.
xedge_p fe_n sch top3 top sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xedge_n fe_n sch bot3 VSS sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
cwfe_n fe_n VSS 1f

* Output inverter
xout_p FE fe_n top top sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ drives the outbuf input
xout_n FE fe_n bottom VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
cwfe FE VSS 1f

* Hold FE low while disabled
xhold FE en_n VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ thick oxide, no leak at the 0.3 V low level
.ends frontend
