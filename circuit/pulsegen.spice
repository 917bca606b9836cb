* craxo driver pulse generator

.subckt pulsegen TAP6 TAP8 TAP22 TAP24 DRIVE_EN PP PN VDDM VSSM VSS

* Tap choice
* XOUT is lowest 7.625 us and highest 22.875 us after the XIN rising crossing. Less the 0.5 us
* front-end lag and the 0.3 us level converter, the pulses must be centred 6.83 us and 22.08 us
* after the FE rising edge, which is 7.2 and 23.2 cells of 0.953 us. The even taps rise exactly
* k/32 of a period after FE rises, so PN runs from tap 6 to tap 8 (centre 6.67 us, 0.16 us early)
* and PP from tap 22 to tap 24 (centre 21.92 us, 0.16 us early). Both pulses stay low on the
* falling edges because the earlier tap falls first.

* PN window
xn8_p tap8_b TAP8 VDDM VDDM sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, short channel keeps the crossover current in the nanoamps
xn8_n tap8_b TAP8 VSSM VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnand_n_pa pn_b TAP6 VDDM VDDM sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnand_n_pb pn_b tap8_b VDDM VDDM sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnand_n_pc pn_b DRIVE_EN VDDM VDDM sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ off with its gate at 1.2 V, 0.3 V above its source
xnand_n_na pn_b TAP6 pn_1 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnand_n_nb pn_1 tap8_b pn_2 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnand_n_nc pn_2 DRIVE_EN VSSM VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xout_n_p PN pn_b VDDM VDDM sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ drives 2 fF of level converter in about 10 ns
xout_n_n PN pn_b VSSM VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
cw_tap8_b tap8_b VSS 1f $ wire load
cw_pn_b pn_b VSS 1f $ wire load
cw_pn_1 pn_1 VSS 0.5f $ wire load
cw_pn_2 pn_2 VSS 0.5f $ wire load

* PP window
xn24_p tap24_b TAP24 VDDM VDDM sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xn24_n tap24_b TAP24 VSSM VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnand_p_pa pp_b TAP22 VDDM VDDM sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnand_p_pb pp_b tap24_b VDDM VDDM sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnand_p_pc pp_b DRIVE_EN VDDM VDDM sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnand_p_na pp_b TAP22 pp_1 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnand_p_nb pp_1 tap24_b pp_2 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnand_p_nc pp_2 DRIVE_EN VSSM VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xout_p_p PP pp_b VDDM VDDM sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xout_p_n PP pp_b VSSM VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
cw_tap24_b tap24_b VSS 1f $ wire load
cw_pp_b pp_b VSS 1f $ wire load
cw_pp_1 pp_1 VSS 0.5f $ wire load
cw_pp_2 pp_2 VSS 0.5f $ wire load

.ends pulsegen
