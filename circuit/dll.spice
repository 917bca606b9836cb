* craxo delay-locked line

* Starved delay cell
* The stacked inner pairs are minimum length, where the halo implant raises
* the threshold to about 0.49 V, so an idle cell leaks far less than its
* long-channel starving devices would suggest.
.subckt dllcell IN OUT PBIAS NBIAS VDDM VSSM VSS
xhead sp PBIAS VDDM VDDM sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 2x the bias diode
xpa mp IN sp VDDM sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, keeps the tap load small
xpb OUT IN mp VDDM sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnb OUT IN mn VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xna mn IN sn VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfoot sn NBIAS VSSM VSS sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 2x the bias diode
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

* Hold voltage to starving current
xvtoi nbias hold VDDM VDDM sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ thick oxide, no gate leakage from the hold node
xnbias nbias nbias VSSM VSS sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ half a cell footer
xpmirror pbias nbias VSSM VSS sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ copies the reference for the headers
xpbias pbias pbias VDDM VDDM sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ half a cell header
cwnbias nbias VSS 2f $ wire load
cwpbias pbias VSS 2f $ wire load

* Input buffer
* FE arrives at VDDH level until the front end moves. Driven straight into the
* first cell, it holds one stacked pair a third of a volt beyond its rail, so
* the midpoint between them has no conducting path and the transient stops on
* fe. The detector's FE inverter and one more restore medium levels first,
* and their few nanoseconds are inside the loop.
xfeb_p fe_buf fe_n VDDM VDDM sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, drives one cell
xfeb_n fe_buf fe_n VSSM VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
cwfe_buf fe_buf VSS 1f $ wire load

* Delay line
x1 fe_buf tap1 pbias nbias VDDM VSSM VSS dllcell
x2 tap1 tap2 pbias nbias VDDM VSSM VSS dllcell
x3 tap2 tap3 pbias nbias VDDM VSSM VSS dllcell
x4 tap3 tap4 pbias nbias VDDM VSSM VSS dllcell
x5 tap4 tap5 pbias nbias VDDM VSSM VSS dllcell
x6 tap5 TAP6 pbias nbias VDDM VSSM VSS dllcell
x7 TAP6 tap7 pbias nbias VDDM VSSM VSS dllcell
x8 tap7 TAP8 pbias nbias VDDM VSSM VSS dllcell
x9 TAP8 tap9 pbias nbias VDDM VSSM VSS dllcell
x10 tap9 tap10 pbias nbias VDDM VSSM VSS dllcell
x11 tap10 tap11 pbias nbias VDDM VSSM VSS dllcell
x12 tap11 tap12 pbias nbias VDDM VSSM VSS dllcell
x13 tap12 tap13 pbias nbias VDDM VSSM VSS dllcell
x14 tap13 tap14 pbias nbias VDDM VSSM VSS dllcell
x15 tap14 tap15 pbias nbias VDDM VSSM VSS dllcell
x16 tap15 tap16 pbias nbias VDDM VSSM VSS dllcell
x17 tap16 tap17 pbias nbias VDDM VSSM VSS dllcell
x18 tap17 tap18 pbias nbias VDDM VSSM VSS dllcell
x19 tap18 tap19 pbias nbias VDDM VSSM VSS dllcell
x20 tap19 tap20 pbias nbias VDDM VSSM VSS dllcell
x21 tap20 tap21 pbias nbias VDDM VSSM VSS dllcell
x22 tap21 TAP22 pbias nbias VDDM VSSM VSS dllcell
x23 TAP22 tap23 pbias nbias VDDM VSSM VSS dllcell
x24 tap23 TAP24 pbias nbias VDDM VSSM VSS dllcell
x25 TAP24 tap25 pbias nbias VDDM VSSM VSS dllcell
x26 tap25 tap26 pbias nbias VDDM VSSM VSS dllcell
x27 tap26 tap27 pbias nbias VDDM VSSM VSS dllcell
x28 tap27 tap28 pbias nbias VDDM VSSM VSS dllcell
x29 tap28 tap29 pbias nbias VDDM VSSM VSS dllcell
x30 tap29 tap30 pbias nbias VDDM VSSM VSS dllcell
x31 tap30 tap31 pbias nbias VDDM VSSM VSS dllcell
x32 tap31 tap32 pbias nbias VDDM VSSM VSS dllcell

* Detector window
* Tap 9 is high from about a quarter period before each FE rising edge to a
* quarter period after, so only rising edges are compared and the FE duty
* cycle drops out. DLL_RUN closes the window, which idles the detector.
xwin_pa window_n tap9 VDDM VDDM sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xwin_pb window_n DLL_RUN VDDM VDDM sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ off with its gate at VDDH
xwin_na window_n tap9 window_stack VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xwin_nb window_stack DLL_RUN VSSM VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
cwwindow_n window_n VSS 1f $ wire load
cwwindow_stack window_stack VSS 0.5f $ wire load

* Edge detector
* A late line gives FE high with tap 32 still low, an early line tap 32 high
* with FE still low, each for as long as the phase error.
xfe_p fe_n FE VDDM VDDM sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ FE edges are fast, minimum is enough
xfe_n fe_n FE VSSM VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xlast_p tap32_n tap32 VDDM VDDM sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ the only load on tap 32, like the other taps
xlast_n tap32_n tap32 VSSM VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xlastd_p tap32_d tap32_n VDDM VDDM sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xlastd_n tap32_d tap32_n VSSM VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
cwtap32_d tap32_d VSS 1f $ wire load
cwfe_n fe_n VSS 1f $ wire load
cwtap32_n tap32_n VSS 1f $ wire load
xlate_pa late_1 window_n VDDM VDDM sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 2x for the three-high stack
xlate_pb late_2 tap32_d late_1 VDDM sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 2x
xlate_pc late fe_n late_2 VDDM sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 2x
xlate_na late window_n VSSM VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xlate_nb late tap32_d VSSM VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xlate_nc late fe_n VSSM VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
cwlate_1 late_1 VSS 0.5f $ wire load
cwlate_2 late_2 VSS 0.5f $ wire load
cwlate late VSS 1f $ wire load
xearly_pa early_1 window_n VDDM VDDM sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 2x for the three-high stack
xearly_pb early_2 tap32_n early_1 VDDM sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 2x
xearly_pc early FE early_2 VDDM sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 2x
xearly_na early window_n VSSM VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xearly_nb early tap32_n VSSM VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xearly_nc early FE VSSM VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
cwearly_1 early_1 VSS 0.5f $ wire load
cwearly_2 early_2 VSS 0.5f $ wire load
cwearly early VSS 1f $ wire load
xearlyn_p early_n early VDDM VDDM sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xearlyn_n early_n early VSSM VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
cwearly_n early_n VSS 1f $ wire load

* Charge pump
* Both sources mirror the line's own bias, so the correction per cycle is a
* fixed fraction of the phase error at any line speed.
xup_src up_s pbias VDDM VDDM sg13_lv_pmos w=1.8u l=1u as=0.612p ad=0.612p ps=4.28u pd=4.28u $ 12x the bias diode
xup_sw pump early_n up_s VDDM sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ passes the precharge current
xdn_sw pump late dn_s VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ passes the precharge current
xdn_src dn_s nbias VSSM VSS sg13_lv_nmos w=1.8u l=1u as=0.612p ad=0.612p ps=4.28u pd=4.28u $ 12x the bias diode
cwup_s up_s VSS 0.5f $ wire load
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
