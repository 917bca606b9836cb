* craxo delay-locked line

* Starved delay cell
* Every device is minimum length, where the halo implant raises the NMOS
* threshold to about 0.49 V. A footer with no drive then passes 0.04 nA at
* the fast corner against 0.6 nA at 1 um, so the locked line stays well
* clear of that floor and the loop keeps its gain there.
.subckt dllcell IN OUT PBIAS NBIAS VDDM VSSM VSS
xhead sp PBIAS VDDM VDDM sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ same as its bias diode
xpa mp IN sp VDDM sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, keeps the tap load small
xpb OUT IN mp VDDM sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnb OUT IN mn VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xna mn IN sn VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfoot sn NBIAS VSSM VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ same as its bias diode
cwsp sp VSS 0.5f $ wire load
cwmp mp VSS 0.5f $ wire load
cwmn mn VSS 0.5f $ wire load
cwsn sn VSS 0.5f $ wire load
cwout OUT VSS 1f $ wire load
.ends dllcell

.subckt dll FE DLL_RUN DLL_PRE TAP6 TAP8 TAP22 TAP24 NBIAS PBIAS VDDM VSSM VSS

* Hold capacitor and precharge
* The capacitor returns to VDDM because the hold voltage acts as a
* source-gate voltage against VDDM. DLL_PRE pulls the hold node to VSSM,
* the fastest line, so the loop always approaches one period from below.
xchold hold VDDM cap_cmim w=44.7u l=44.7u $ 3 pF, loop gain below one and droop within a cell
xpre hold DLL_PRE VSSM VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ gate at VSS when off, 0.3 V below its source
cwhold hold VSS 2f $ wire load

* Line bias
* The cells, the pump and the front end all mirror this branch. NBIAS and
* PBIAS are the gates of its two diodes, so a copy of a cell's footer or
* header carries exactly the cell's own current at every corner.
* The precharged hold node gives the V-to-I device its full span as drive,
* which drew 1.6 uA at the fast corner and loaded the medium pair while the
* ladder came up. A long PMOS with its gate at VSS therefore limits the
* branch to about 2, 6 and 10 nA at slow, typical and fast, against lock
* currents near 1.1, 0.4 and 0.26 nA. It sits in triode at lock, where it
* drops a few tens of millivolts, so the V-to-I device is widened to keep
* the slow lock above VSSM.
xlimit vtoi_s VSS VDDM VDDM sg13_lv_pmos w=0.15u l=200u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ gate at VSS for the flattest limit over the corners, about 0.6 nA of gate leakage at typical
xvtoi_line NBIAS hold vtoi_s VDDM sg13_hv_pmos w=48u l=1u as=16.32p ad=16.32p ps=96.68u pd=96.68u $ locks the slow corner about 70 mV above VSSM
cwvtoi_s vtoi_s VSS 2f $ wire load
xnstarve NBIAS NBIAS VSSM VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpmirror_line PBIAS NBIAS VSSM VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ 2x, the headers carry twice the footer current
xpstarve PBIAS PBIAS VDDM VDDM sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
cwnstarve NBIAS VSS 2f $ wire load
cwpstarve PBIAS VSS 2f $ wire load

* Input buffer
* FE arrives at VDDH level until the front end moves. Driven straight into a
* cell, it holds one stacked pair a third of a volt beyond its rail, so the
* midpoint between them has no conducting path and the transient stops on
* fe. The detector's FE inverter and two more restore medium levels first,
* and their few nanoseconds are inside the loop.
xfeb_p fe_buf fe_n VDDM VDDM sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, drives two gates
xfeb_n fe_buf fe_n VSSM VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfebn_p fe_buf_n fe_buf VDDM VDDM sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfebn_n fe_buf_n fe_buf VSSM VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
cwfe_buf fe_buf VSS 1f $ wire load
cwfe_buf_n fe_buf_n VSS 1f $ wire load

* Input cell
* Cell 0 takes the sharp buffered edge and hands cell 1 a tap-shaped one.
* Driven by the buffer itself, cell 1 was up to a cell faster than the rest
* at the fast corner, and the early taps came that much early.
x0 fe_buf_n tap0 PBIAS NBIAS VDDM VSSM VSS dllcell

* Delay line
x1 tap0 tap1 PBIAS NBIAS VDDM VSSM VSS dllcell
x2 tap1 tap2 PBIAS NBIAS VDDM VSSM VSS dllcell
x3 tap2 tap3 PBIAS NBIAS VDDM VSSM VSS dllcell
x4 tap3 tap4 PBIAS NBIAS VDDM VSSM VSS dllcell
x5 tap4 tap5 PBIAS NBIAS VDDM VSSM VSS dllcell
x6 tap5 TAP6 PBIAS NBIAS VDDM VSSM VSS dllcell
x7 TAP6 tap7 PBIAS NBIAS VDDM VSSM VSS dllcell
x8 tap7 TAP8 PBIAS NBIAS VDDM VSSM VSS dllcell
x9 TAP8 tap9 PBIAS NBIAS VDDM VSSM VSS dllcell
x10 tap9 tap10 PBIAS NBIAS VDDM VSSM VSS dllcell
x11 tap10 tap11 PBIAS NBIAS VDDM VSSM VSS dllcell
x12 tap11 tap12 PBIAS NBIAS VDDM VSSM VSS dllcell
x13 tap12 tap13 PBIAS NBIAS VDDM VSSM VSS dllcell
x14 tap13 tap14 PBIAS NBIAS VDDM VSSM VSS dllcell
x15 tap14 tap15 PBIAS NBIAS VDDM VSSM VSS dllcell
x16 tap15 tap16 PBIAS NBIAS VDDM VSSM VSS dllcell
x17 tap16 tap17 PBIAS NBIAS VDDM VSSM VSS dllcell
x18 tap17 tap18 PBIAS NBIAS VDDM VSSM VSS dllcell
x19 tap18 tap19 PBIAS NBIAS VDDM VSSM VSS dllcell
x20 tap19 tap20 PBIAS NBIAS VDDM VSSM VSS dllcell
x21 tap20 tap21 PBIAS NBIAS VDDM VSSM VSS dllcell
x22 tap21 TAP22 PBIAS NBIAS VDDM VSSM VSS dllcell
x23 TAP22 tap23 PBIAS NBIAS VDDM VSSM VSS dllcell
x24 tap23 TAP24 PBIAS NBIAS VDDM VSSM VSS dllcell
x25 TAP24 tap25 PBIAS NBIAS VDDM VSSM VSS dllcell
x26 tap25 tap26 PBIAS NBIAS VDDM VSSM VSS dllcell
x27 tap26 tap27 PBIAS NBIAS VDDM VSSM VSS dllcell
x28 tap27 tap28 PBIAS NBIAS VDDM VSSM VSS dllcell
x29 tap28 tap29 PBIAS NBIAS VDDM VSSM VSS dllcell
x30 tap29 tap30 PBIAS NBIAS VDDM VSSM VSS dllcell
x31 tap30 tap31 PBIAS NBIAS VDDM VSSM VSS dllcell
x32 tap31 tap32 PBIAS NBIAS VDDM VSSM VSS dllcell

* Edge detector
* A late line gives FE high with tap 32 still low, an early line tap 32 high
* with FE still low, each for as long as the phase error. Tap 27 (late) and
* tap 10 (early) open the gates only around FE rising edges. Tap 27 also
* blocks the false late pulse that a fast line gives just after each FE
* edge, which slowed the climb from the precharge. RUN_N idles the gates,
* because a window gate switched by DLL_RUN loaded its tap differently in
* running and held cycles and moved the held line by 0.2 cells.
xfe_p fe_n FE VDDM VDDM sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ FE edges are fast, minimum is enough
xfe_n fe_n FE VSSM VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xlast_p tap32_n tap32 VDDM VDDM sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ the only load on tap 32, like the other taps
xlast_n tap32_n tap32 VSSM VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xlastd_p tap32_d tap32_n VDDM VDDM sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xlastd_n tap32_d tap32_n VSSM VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
cwtap32_d tap32_d VSS 1f $ wire load
cwfe_n fe_n VSS 1f $ wire load
cwtap32_n tap32_n VSS 1f $ wire load
xlate_pa late_1 tap27 VDDM VDDM sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 2x for the four-high stack
xlate_pd late_3 run_n late_1 VDDM sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 2x
xlate_pb late_2 tap32_d late_3 VDDM sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 2x
xlate_pc late fe_n late_2 VDDM sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 2x
xlate_na late tap27 VSSM VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xlate_nd late run_n VSSM VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xlate_nb late tap32_d VSSM VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xlate_nc late fe_n VSSM VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
cwlate_1 late_1 VSS 0.5f $ wire load
cwlate_2 late_2 VSS 0.5f $ wire load
cwlate_3 late_3 VSS 0.5f $ wire load
cwlate late VSS 1f $ wire load
xearly_pa early_1 tap10 VDDM VDDM sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 2x for the four-high stack
xearly_pd early_3 run_n early_1 VDDM sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 2x
xearly_pb early_2 tap32_n early_3 VDDM sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 2x
xearly_pc early fe_buf early_2 VDDM sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 2x, fe_buf because FE starts at VDDH level
xearly_na early tap10 VSSM VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xearly_nd early run_n VSSM VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xearly_nb early tap32_n VSSM VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xearly_nc early fe_buf VSSM VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
cwearly_1 early_1 VSS 0.5f $ wire load
cwearly_2 early_2 VSS 0.5f $ wire load
cwearly early VSS 1f $ wire load
xearlyn_p early_n early VDDM VDDM sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xearlyn_n early_n early VSSM VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
cwearly_n early_n VSS 1f $ wire load

* Charge pump
* Both sources mirror the line's own bias, so the correction per cycle is a
* fixed fraction of the phase error at any line speed. The up source is the
* larger to speed the climb from the precharge. A minimum thin-oxide PMOS
* switch with no drive leaks 0.4 nA at the fast corner, a tenth of the pump
* current there, which alone pushed the hold node up by about 3 mV a cycle.
* The up switch is therefore thick oxide and the down switch a stack of two.
xup_src up_s PBIAS VDDM VDDM sg13_lv_pmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u $ 8x the line's bias diode
xup_sw pump early_n up_s VDDM sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ wide enough for the pump current after the precharge
xdn_swa pump late dn_m VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdn_swb dn_m late dn_s VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdn_src dn_s NBIAS VSSM VSS sg13_lv_nmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u $ 6x the line's bias diode
cwup_s up_s VSS 0.5f $ wire load
cwdn_m dn_m VSS 0.5f $ wire load
cwdn_s dn_s VSS 0.5f $ wire load
cwpump pump VSS 1f $ wire load

* Cut-off switch
* A lone NMOS with its gate at VDDH cannot pass the upper hold range at the
* slow corner, so a PMOS runs beside it. Its gate driver pulls down to VSS,
* not VSSM, to give the PMOS the full hold voltage as drive.
xrunn_p run_n DLL_RUN VDDM VDDM sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ off with its gate at VDDH
xrunn_n run_n DLL_RUN VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
cwrun_n run_n VSS 1f $ wire load
xcut_n hold DLL_RUN pump VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ lower hold range
xcut_p hold run_n pump VDDM sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ upper hold range, thick oxide leaks 400x less at zero drive

.ends dll
