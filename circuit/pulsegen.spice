* craxo driver pulse generator

.subckt pulsegen TAP6 TAP8 TAP22 TAP24 DRIVE_EN PP PN VDDM VSSM VSS

* Tap choice
* The even taps rise k/32 of a period after FE rises, so PN runs from tap 6
* to tap 8 and PP from tap 22 to tap 24. With the front end and the level
* converter counted, both land a little early of their XOUT extremes, well
* inside one cell. Both stay low on the falling edges because the earlier
* tap falls first.

* PN window
xn8_p tap8_n TAP8 VDDM VDDM sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, limits crossover on the slow tap edge
xn8_n tap8_n TAP8 VSSM VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnandn_pa pn_n TAP6 VDDM VDDM sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnandn_pb pn_n tap8_n VDDM VDDM sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnandn_pc pn_n DRIVE_EN VDDM VDDM sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ off with its gate at VDDH
xnandn_na pn_n TAP6 pn_1 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnandn_nb pn_1 tap8_n pn_2 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnandn_nc pn_2 DRIVE_EN VSSM VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xoutn_p PN pn_n VDDM VDDM sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 2x, drives the converter input in tens of ns
xoutn_n PN pn_n VSSM VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
cwtap8_n tap8_n VSS 1f $ wire load
cwpn_n pn_n VSS 1f $ wire load
cwpn_1 pn_1 VSS 0.5f $ wire load
cwpn_2 pn_2 VSS 0.5f $ wire load
cwpn PN VSS 2f $ wire load, run to the core

* PP window
xn24_p tap24_n TAP24 VDDM VDDM sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, limits crossover on the slow tap edge
xn24_n tap24_n TAP24 VSSM VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnandp_pa pp_n TAP22 VDDM VDDM sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnandp_pb pp_n tap24_n VDDM VDDM sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnandp_pc pp_n DRIVE_EN VDDM VDDM sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ off with its gate at VDDH
xnandp_na pp_n TAP22 pp_1 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnandp_nb pp_1 tap24_n pp_2 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnandp_nc pp_2 DRIVE_EN VSSM VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xoutp_p PP pp_n VDDM VDDM sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 2x, drives the converter input in tens of ns
xoutp_n PP pp_n VSSM VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
cwtap24_n tap24_n VSS 1f $ wire load
cwpp_n pp_n VSS 1f $ wire load
cwpp_1 pp_1 VSS 0.5f $ wire load
cwpp_2 pp_2 VSS 0.5f $ wire load
cwpp PP VSS 2f $ wire load, run to the core

.ends pulsegen
