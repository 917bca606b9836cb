* craxo delay-locked line

.subckt dll FE RUN PRE TAP6 TAP8 TAP22 TAP24 VDDM VSSM VSS

* Hold capacitor and precharge
* The capacitor is returned to VDDM because the hold voltage is read as a source-gate voltage
* against VDDM. PRE resets the hold node to VSSM, the fastest line, and the detector only
* slows the line from there, so it settles on one period and never on two.
xchold hold VDDM cap_cmim w=36.5u l=36.5u $ 2 pF, droop and loop gain
xpre hold PRE VSSM VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ thick oxide, femtoamps off with the gate below its source

* Hold voltage to starving current
xvtoi nbias hold VDDM VDDM sg13_hv_pmos w=0.4u l=1u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ 0.37 nA at 0.45 V source-gate (hv pmos table), thick oxide so the gate does not leak
xnbias nbias nbias VSSM VSS sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ half of one cell footer
xpmirror pbias nbias VSSM VSS sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ copies the reference for the headers
xpbias pbias pbias VDDM VDDM sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ half of one cell header
cw_nbias nbias VSS 2f $ wire load
cw_pbias pbias VSS 2f $ wire load

* Delay line
* Each cell carries about 0.73 nA for 0.95 us into 2.3 fF (starved-inverter table scaled
* to the load). The taps used by the detector and the pulse generator see one more gate load.
* cell 1
xhead1 sp1 pbias VDDM VDDM sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ starving header
xpa1 mp1 FE sp1 VDDM sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ stacked pair for low leakage
xpb1 tap1 FE mp1 VDDM sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnb1 tap1 FE mn1 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xna1 mn1 FE sn1 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ stacked pair for low leakage
xfoot1 sn1 nbias VSSM VSS sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ starving footer
cw_sp1 sp1 VSS 0.5f $ wire load
cw_mp1 mp1 VSS 0.5f $ wire load
cw_mn1 mn1 VSS 0.5f $ wire load
cw_sn1 sn1 VSS 0.5f $ wire load
cw_tap1 tap1 VSS 1f $ wire load
* cell 2
xhead2 sp2 pbias VDDM VDDM sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpa2 mp2 tap1 sp2 VDDM sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpb2 tap2 tap1 mp2 VDDM sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnb2 tap2 tap1 mn2 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xna2 mn2 tap1 sn2 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfoot2 sn2 nbias VSSM VSS sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
cw_sp2 sp2 VSS 0.5f $ wire load
cw_mp2 mp2 VSS 0.5f $ wire load
cw_mn2 mn2 VSS 0.5f $ wire load
cw_sn2 sn2 VSS 0.5f $ wire load
cw_tap2 tap2 VSS 1f $ wire load
* cell 3
xhead3 sp3 pbias VDDM VDDM sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpa3 mp3 tap2 sp3 VDDM sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpb3 tap3 tap2 mp3 VDDM sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnb3 tap3 tap2 mn3 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xna3 mn3 tap2 sn3 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfoot3 sn3 nbias VSSM VSS sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
cw_sp3 sp3 VSS 0.5f $ wire load
cw_mp3 mp3 VSS 0.5f $ wire load
cw_mn3 mn3 VSS 0.5f $ wire load
cw_sn3 sn3 VSS 0.5f $ wire load
cw_tap3 tap3 VSS 1f $ wire load
* cell 4
xhead4 sp4 pbias VDDM VDDM sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpa4 mp4 tap3 sp4 VDDM sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpb4 tap4 tap3 mp4 VDDM sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnb4 tap4 tap3 mn4 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xna4 mn4 tap3 sn4 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfoot4 sn4 nbias VSSM VSS sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
cw_sp4 sp4 VSS 0.5f $ wire load
cw_mp4 mp4 VSS 0.5f $ wire load
cw_mn4 mn4 VSS 0.5f $ wire load
cw_sn4 sn4 VSS 0.5f $ wire load
cw_tap4 tap4 VSS 1f $ wire load
* cell 5
xhead5 sp5 pbias VDDM VDDM sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpa5 mp5 tap4 sp5 VDDM sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpb5 tap5 tap4 mp5 VDDM sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnb5 tap5 tap4 mn5 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xna5 mn5 tap4 sn5 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfoot5 sn5 nbias VSSM VSS sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
cw_sp5 sp5 VSS 0.5f $ wire load
cw_mp5 mp5 VSS 0.5f $ wire load
cw_mn5 mn5 VSS 0.5f $ wire load
cw_sn5 sn5 VSS 0.5f $ wire load
cw_tap5 tap5 VSS 1f $ wire load
* cell 6
xhead6 sp6 pbias VDDM VDDM sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpa6 mp6 tap5 sp6 VDDM sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpb6 TAP6 tap5 mp6 VDDM sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnb6 TAP6 tap5 mn6 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xna6 mn6 tap5 sn6 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfoot6 sn6 nbias VSSM VSS sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
cw_sp6 sp6 VSS 0.5f $ wire load
cw_mp6 mp6 VSS 0.5f $ wire load
cw_mn6 mn6 VSS 0.5f $ wire load
cw_sn6 sn6 VSS 0.5f $ wire load
cw_TAP6 TAP6 VSS 1f $ wire load
* cell 7
xhead7 sp7 pbias VDDM VDDM sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpa7 mp7 TAP6 sp7 VDDM sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpb7 tap7 TAP6 mp7 VDDM sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnb7 tap7 TAP6 mn7 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xna7 mn7 TAP6 sn7 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfoot7 sn7 nbias VSSM VSS sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
cw_sp7 sp7 VSS 0.5f $ wire load
cw_mp7 mp7 VSS 0.5f $ wire load
cw_mn7 mn7 VSS 0.5f $ wire load
cw_sn7 sn7 VSS 0.5f $ wire load
cw_tap7 tap7 VSS 1f $ wire load
* cell 8
xhead8 sp8 pbias VDDM VDDM sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpa8 mp8 tap7 sp8 VDDM sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpb8 TAP8 tap7 mp8 VDDM sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnb8 TAP8 tap7 mn8 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xna8 mn8 tap7 sn8 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfoot8 sn8 nbias VSSM VSS sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
cw_sp8 sp8 VSS 0.5f $ wire load
cw_mp8 mp8 VSS 0.5f $ wire load
cw_mn8 mn8 VSS 0.5f $ wire load
cw_sn8 sn8 VSS 0.5f $ wire load
cw_TAP8 TAP8 VSS 1f $ wire load
* cell 9
xhead9 sp9 pbias VDDM VDDM sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpa9 mp9 TAP8 sp9 VDDM sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpb9 tap9 TAP8 mp9 VDDM sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnb9 tap9 TAP8 mn9 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xna9 mn9 TAP8 sn9 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfoot9 sn9 nbias VSSM VSS sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
cw_sp9 sp9 VSS 0.5f $ wire load
cw_mp9 mp9 VSS 0.5f $ wire load
cw_mn9 mn9 VSS 0.5f $ wire load
cw_sn9 sn9 VSS 0.5f $ wire load
cw_tap9 tap9 VSS 1f $ wire load
* cell 10
xhead10 sp10 pbias VDDM VDDM sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpa10 mp10 tap9 sp10 VDDM sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpb10 tap10 tap9 mp10 VDDM sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnb10 tap10 tap9 mn10 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xna10 mn10 tap9 sn10 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfoot10 sn10 nbias VSSM VSS sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
cw_sp10 sp10 VSS 0.5f $ wire load
cw_mp10 mp10 VSS 0.5f $ wire load
cw_mn10 mn10 VSS 0.5f $ wire load
cw_sn10 sn10 VSS 0.5f $ wire load
cw_tap10 tap10 VSS 1f $ wire load
* cell 11
xhead11 sp11 pbias VDDM VDDM sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpa11 mp11 tap10 sp11 VDDM sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpb11 tap11 tap10 mp11 VDDM sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnb11 tap11 tap10 mn11 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xna11 mn11 tap10 sn11 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfoot11 sn11 nbias VSSM VSS sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
cw_sp11 sp11 VSS 0.5f $ wire load
cw_mp11 mp11 VSS 0.5f $ wire load
cw_mn11 mn11 VSS 0.5f $ wire load
cw_sn11 sn11 VSS 0.5f $ wire load
cw_tap11 tap11 VSS 1f $ wire load
* cell 12
xhead12 sp12 pbias VDDM VDDM sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpa12 mp12 tap11 sp12 VDDM sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpb12 tap12 tap11 mp12 VDDM sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnb12 tap12 tap11 mn12 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xna12 mn12 tap11 sn12 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfoot12 sn12 nbias VSSM VSS sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
cw_sp12 sp12 VSS 0.5f $ wire load
cw_mp12 mp12 VSS 0.5f $ wire load
cw_mn12 mn12 VSS 0.5f $ wire load
cw_sn12 sn12 VSS 0.5f $ wire load
cw_tap12 tap12 VSS 1f $ wire load
* cell 13
xhead13 sp13 pbias VDDM VDDM sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpa13 mp13 tap12 sp13 VDDM sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpb13 tap13 tap12 mp13 VDDM sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnb13 tap13 tap12 mn13 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xna13 mn13 tap12 sn13 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfoot13 sn13 nbias VSSM VSS sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
cw_sp13 sp13 VSS 0.5f $ wire load
cw_mp13 mp13 VSS 0.5f $ wire load
cw_mn13 mn13 VSS 0.5f $ wire load
cw_sn13 sn13 VSS 0.5f $ wire load
cw_tap13 tap13 VSS 1f $ wire load
* cell 14
xhead14 sp14 pbias VDDM VDDM sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpa14 mp14 tap13 sp14 VDDM sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpb14 tap14 tap13 mp14 VDDM sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnb14 tap14 tap13 mn14 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xna14 mn14 tap13 sn14 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfoot14 sn14 nbias VSSM VSS sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
cw_sp14 sp14 VSS 0.5f $ wire load
cw_mp14 mp14 VSS 0.5f $ wire load
cw_mn14 mn14 VSS 0.5f $ wire load
cw_sn14 sn14 VSS 0.5f $ wire load
cw_tap14 tap14 VSS 1f $ wire load
* cell 15
xhead15 sp15 pbias VDDM VDDM sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpa15 mp15 tap14 sp15 VDDM sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpb15 tap15 tap14 mp15 VDDM sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnb15 tap15 tap14 mn15 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xna15 mn15 tap14 sn15 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfoot15 sn15 nbias VSSM VSS sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
cw_sp15 sp15 VSS 0.5f $ wire load
cw_mp15 mp15 VSS 0.5f $ wire load
cw_mn15 mn15 VSS 0.5f $ wire load
cw_sn15 sn15 VSS 0.5f $ wire load
cw_tap15 tap15 VSS 1f $ wire load
* cell 16
xhead16 sp16 pbias VDDM VDDM sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpa16 mp16 tap15 sp16 VDDM sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpb16 tap16 tap15 mp16 VDDM sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnb16 tap16 tap15 mn16 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xna16 mn16 tap15 sn16 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfoot16 sn16 nbias VSSM VSS sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
cw_sp16 sp16 VSS 0.5f $ wire load
cw_mp16 mp16 VSS 0.5f $ wire load
cw_mn16 mn16 VSS 0.5f $ wire load
cw_sn16 sn16 VSS 0.5f $ wire load
cw_tap16 tap16 VSS 1f $ wire load
* cell 17
xhead17 sp17 pbias VDDM VDDM sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpa17 mp17 tap16 sp17 VDDM sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpb17 tap17 tap16 mp17 VDDM sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnb17 tap17 tap16 mn17 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xna17 mn17 tap16 sn17 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfoot17 sn17 nbias VSSM VSS sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
cw_sp17 sp17 VSS 0.5f $ wire load
cw_mp17 mp17 VSS 0.5f $ wire load
cw_mn17 mn17 VSS 0.5f $ wire load
cw_sn17 sn17 VSS 0.5f $ wire load
cw_tap17 tap17 VSS 1f $ wire load
* cell 18
xhead18 sp18 pbias VDDM VDDM sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpa18 mp18 tap17 sp18 VDDM sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpb18 tap18 tap17 mp18 VDDM sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnb18 tap18 tap17 mn18 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xna18 mn18 tap17 sn18 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfoot18 sn18 nbias VSSM VSS sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
cw_sp18 sp18 VSS 0.5f $ wire load
cw_mp18 mp18 VSS 0.5f $ wire load
cw_mn18 mn18 VSS 0.5f $ wire load
cw_sn18 sn18 VSS 0.5f $ wire load
cw_tap18 tap18 VSS 1f $ wire load
* cell 19
xhead19 sp19 pbias VDDM VDDM sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpa19 mp19 tap18 sp19 VDDM sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpb19 tap19 tap18 mp19 VDDM sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnb19 tap19 tap18 mn19 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xna19 mn19 tap18 sn19 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfoot19 sn19 nbias VSSM VSS sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
cw_sp19 sp19 VSS 0.5f $ wire load
cw_mp19 mp19 VSS 0.5f $ wire load
cw_mn19 mn19 VSS 0.5f $ wire load
cw_sn19 sn19 VSS 0.5f $ wire load
cw_tap19 tap19 VSS 1f $ wire load
* cell 20
xhead20 sp20 pbias VDDM VDDM sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpa20 mp20 tap19 sp20 VDDM sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpb20 tap20 tap19 mp20 VDDM sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnb20 tap20 tap19 mn20 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xna20 mn20 tap19 sn20 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfoot20 sn20 nbias VSSM VSS sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
cw_sp20 sp20 VSS 0.5f $ wire load
cw_mp20 mp20 VSS 0.5f $ wire load
cw_mn20 mn20 VSS 0.5f $ wire load
cw_sn20 sn20 VSS 0.5f $ wire load
cw_tap20 tap20 VSS 1f $ wire load
* cell 21
xhead21 sp21 pbias VDDM VDDM sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpa21 mp21 tap20 sp21 VDDM sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpb21 tap21 tap20 mp21 VDDM sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnb21 tap21 tap20 mn21 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xna21 mn21 tap20 sn21 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfoot21 sn21 nbias VSSM VSS sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
cw_sp21 sp21 VSS 0.5f $ wire load
cw_mp21 mp21 VSS 0.5f $ wire load
cw_mn21 mn21 VSS 0.5f $ wire load
cw_sn21 sn21 VSS 0.5f $ wire load
cw_tap21 tap21 VSS 1f $ wire load
* cell 22
xhead22 sp22 pbias VDDM VDDM sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpa22 mp22 tap21 sp22 VDDM sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpb22 TAP22 tap21 mp22 VDDM sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnb22 TAP22 tap21 mn22 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xna22 mn22 tap21 sn22 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfoot22 sn22 nbias VSSM VSS sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
cw_sp22 sp22 VSS 0.5f $ wire load
cw_mp22 mp22 VSS 0.5f $ wire load
cw_mn22 mn22 VSS 0.5f $ wire load
cw_sn22 sn22 VSS 0.5f $ wire load
cw_TAP22 TAP22 VSS 1f $ wire load
* cell 23
xhead23 sp23 pbias VDDM VDDM sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpa23 mp23 TAP22 sp23 VDDM sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpb23 tap23 TAP22 mp23 VDDM sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnb23 tap23 TAP22 mn23 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xna23 mn23 TAP22 sn23 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfoot23 sn23 nbias VSSM VSS sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
cw_sp23 sp23 VSS 0.5f $ wire load
cw_mp23 mp23 VSS 0.5f $ wire load
cw_mn23 mn23 VSS 0.5f $ wire load
cw_sn23 sn23 VSS 0.5f $ wire load
cw_tap23 tap23 VSS 1f $ wire load
* cell 24
xhead24 sp24 pbias VDDM VDDM sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpa24 mp24 tap23 sp24 VDDM sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpb24 TAP24 tap23 mp24 VDDM sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnb24 TAP24 tap23 mn24 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xna24 mn24 tap23 sn24 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfoot24 sn24 nbias VSSM VSS sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
cw_sp24 sp24 VSS 0.5f $ wire load
cw_mp24 mp24 VSS 0.5f $ wire load
cw_mn24 mn24 VSS 0.5f $ wire load
cw_sn24 sn24 VSS 0.5f $ wire load
cw_TAP24 TAP24 VSS 1f $ wire load
* cell 25
xhead25 sp25 pbias VDDM VDDM sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpa25 mp25 TAP24 sp25 VDDM sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpb25 tap25 TAP24 mp25 VDDM sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnb25 tap25 TAP24 mn25 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xna25 mn25 TAP24 sn25 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfoot25 sn25 nbias VSSM VSS sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
cw_sp25 sp25 VSS 0.5f $ wire load
cw_mp25 mp25 VSS 0.5f $ wire load
cw_mn25 mn25 VSS 0.5f $ wire load
cw_sn25 sn25 VSS 0.5f $ wire load
cw_tap25 tap25 VSS 1f $ wire load
* cell 26
xhead26 sp26 pbias VDDM VDDM sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpa26 mp26 tap25 sp26 VDDM sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpb26 tap26 tap25 mp26 VDDM sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnb26 tap26 tap25 mn26 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xna26 mn26 tap25 sn26 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfoot26 sn26 nbias VSSM VSS sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
cw_sp26 sp26 VSS 0.5f $ wire load
cw_mp26 mp26 VSS 0.5f $ wire load
cw_mn26 mn26 VSS 0.5f $ wire load
cw_sn26 sn26 VSS 0.5f $ wire load
cw_tap26 tap26 VSS 1f $ wire load
* cell 27
xhead27 sp27 pbias VDDM VDDM sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpa27 mp27 tap26 sp27 VDDM sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpb27 tap27 tap26 mp27 VDDM sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnb27 tap27 tap26 mn27 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xna27 mn27 tap26 sn27 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfoot27 sn27 nbias VSSM VSS sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
cw_sp27 sp27 VSS 0.5f $ wire load
cw_mp27 mp27 VSS 0.5f $ wire load
cw_mn27 mn27 VSS 0.5f $ wire load
cw_sn27 sn27 VSS 0.5f $ wire load
cw_tap27 tap27 VSS 1f $ wire load
* cell 28
xhead28 sp28 pbias VDDM VDDM sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpa28 mp28 tap27 sp28 VDDM sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpb28 tap28 tap27 mp28 VDDM sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnb28 tap28 tap27 mn28 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xna28 mn28 tap27 sn28 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfoot28 sn28 nbias VSSM VSS sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
cw_sp28 sp28 VSS 0.5f $ wire load
cw_mp28 mp28 VSS 0.5f $ wire load
cw_mn28 mn28 VSS 0.5f $ wire load
cw_sn28 sn28 VSS 0.5f $ wire load
cw_tap28 tap28 VSS 1f $ wire load
* cell 29
xhead29 sp29 pbias VDDM VDDM sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpa29 mp29 tap28 sp29 VDDM sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpb29 tap29 tap28 mp29 VDDM sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnb29 tap29 tap28 mn29 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xna29 mn29 tap28 sn29 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfoot29 sn29 nbias VSSM VSS sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
cw_sp29 sp29 VSS 0.5f $ wire load
cw_mp29 mp29 VSS 0.5f $ wire load
cw_mn29 mn29 VSS 0.5f $ wire load
cw_sn29 sn29 VSS 0.5f $ wire load
cw_tap29 tap29 VSS 1f $ wire load
* cell 30
xhead30 sp30 pbias VDDM VDDM sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpa30 mp30 tap29 sp30 VDDM sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpb30 tap30 tap29 mp30 VDDM sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnb30 tap30 tap29 mn30 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xna30 mn30 tap29 sn30 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfoot30 sn30 nbias VSSM VSS sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
cw_sp30 sp30 VSS 0.5f $ wire load
cw_mp30 mp30 VSS 0.5f $ wire load
cw_mn30 mn30 VSS 0.5f $ wire load
cw_sn30 sn30 VSS 0.5f $ wire load
cw_tap30 tap30 VSS 1f $ wire load
* cell 31
xhead31 sp31 pbias VDDM VDDM sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpa31 mp31 tap30 sp31 VDDM sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpb31 tap31 tap30 mp31 VDDM sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnb31 tap31 tap30 mn31 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xna31 mn31 tap30 sn31 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfoot31 sn31 nbias VSSM VSS sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
cw_sp31 sp31 VSS 0.5f $ wire load
cw_mp31 mp31 VSS 0.5f $ wire load
cw_mn31 mn31 VSS 0.5f $ wire load
cw_sn31 sn31 VSS 0.5f $ wire load
cw_tap31 tap31 VSS 1f $ wire load
* cell 32
xhead32 sp32 pbias VDDM VDDM sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpa32 mp32 tap31 sp32 VDDM sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpb32 tap32 tap31 mp32 VDDM sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnb32 tap32 tap31 mn32 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xna32 mn32 tap31 sn32 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfoot32 sn32 nbias VSSM VSS sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
cw_sp32 sp32 VSS 0.5f $ wire load
cw_mp32 mp32 VSS 0.5f $ wire load
cw_mn32 mn32 VSS 0.5f $ wire load
cw_sn32 sn32 VSS 0.5f $ wire load
cw_tap32 tap32 VSS 1f $ wire load

* Edge detector
* The window is open while tap 8 is low, a half period centred on the FE rising edge, so only
* rising edges are compared and the falling edges, which carry the FE duty error, are ignored.
* FE high before tap 32 means a slow line, tap 32 high before FE a fast one. The net pulse
* slows the line for every delay below two periods and speeds it up from there to three.
xinv_fe_p fe_b FE VDDM VDDM sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, 20 ns input edges
xinv_fe_n fe_b FE VSSM VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xinv_last_p tap32_b tap32 VDDM VDDM sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, crossover limited to nanoamps at 0.6 V supply
xinv_last_n tap32_b tap32 VSSM VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
cw_fe_b fe_b VSS 1f $ wire load
cw_tap32_b tap32_b VSS 1f $ wire load
xnor_fast_pa nor_fast_1 fe_b VDDM VDDM sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnor_fast_pb nor_fast_2 tap32 nor_fast_1 VDDM sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnor_fast_pc speed tap8 nor_fast_2 VDDM sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnor_fast_na speed fe_b VSSM VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnor_fast_nb speed tap32 VSSM VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnor_fast_nc speed tap8 VSSM VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
cw_nor_fast_1 nor_fast_1 VSS 0.5f $ wire load
cw_nor_fast_2 nor_fast_2 VSS 0.5f $ wire load
xnor_slow_pa nor_slow_1 tap32_b VDDM VDDM sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnor_slow_pb nor_slow_2 FE nor_slow_1 VDDM sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnor_slow_pc slow tap8 nor_slow_2 VDDM sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnor_slow_na slow tap32_b VSSM VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnor_slow_nb slow FE VSSM VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnor_slow_nc slow tap8 VSSM VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
cw_nor_slow_1 nor_slow_1 VSS 0.5f $ wire load
cw_nor_slow_2 nor_slow_2 VSS 0.5f $ wire load
xinv_slow_p slow_b slow VDDM VDDM sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xinv_slow_n slow_b slow VSSM VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
cw_speed speed VSS 1f $ wire load
cw_slow slow VSS 1f $ wire load
cw_slow_b slow_b VSS 1f $ wire load

* Charge pump
* The pump currents are three times the cell current, so the correction per cycle is a fixed
* fraction (about 0.8) of the phase error at any line speed.
xup_src up_s pbias VDDM VDDM sg13_lv_pmos w=0.9u l=1u as=0.306p ad=0.306p ps=2.48u pd=2.48u $ 3x cell header
xup_sw pump slow_b up_s VDDM sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ switch
xdn_sw pump speed dn_s VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ switch
xdn_src dn_s nbias VSSM VSS sg13_lv_nmos w=0.9u l=1u as=0.306p ad=0.306p ps=2.48u pd=2.48u $ 3x cell footer
cw_up_s up_s VSS 0.5f $ wire load
cw_dn_s dn_s VSS 0.5f $ wire load
cw_pump pump VSS 0.5f $ wire load

* Cut-off switch
* Thick oxide with its gate at VSS while RUN is low, at least 0.3 V below its source, so the
* hold node leaks well below a femtoamp. RUN is a 1.2 V level and turns it on hard.
xcut hold RUN pump VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
cw_hold hold VSS 2f $ wire load

.ends dll
