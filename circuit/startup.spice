* Pierce start-up inverter

* Pull-down segment
* Eight short segments in series stand in for one long NMOS. Each keeps the
* halo-raised threshold of a short device, which brings the NMOS threshold up
* to the PMOS one, so the trip point follows VDDH/2 over the corners. A single
* long NMOS left it about 60 mV low.
.subckt pierce_nseg D G S VSS
xm D G S VSS sg13_lv_nmos w=0.15u l=0.55u as=0.051p ad=0.051p ps=0.98u pd=0.98u
cws S VSS 0.5f $ wire load
.ends pierce_nseg

.subckt startup XIN XOUT EN MEDIUM MID VDDH VSS

* Enable inverter
xmenp enb EN VDDH VDDH sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ thick oxide, static with VDDH across it after handoff
xmenn enb EN VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ thick oxide, a thin-oxide NMOS at 0.5 um leaks 3.3 nA at the fast corner
cwenb enb VSS 1f $ wire load

* Gain pair
xmp XOUT XIN ps VDDH sg13_lv_pmos w=0.3u l=1.68u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ its length sets the trip point, about 2 mV per 50 nm
xn1 XOUT XIN n1 VSS pierce_nseg
xn2 n1 XIN n2 VSS pierce_nseg
xn3 n2 XIN n3 VSS pierce_nseg
xn4 n3 XIN n4 VSS pierce_nseg
xn5 n4 XIN n5 VSS pierce_nseg
xn6 n5 XIN n6 VSS pierce_nseg
xn7 n6 XIN n7 VSS pierce_nseg
xn8 n7 XIN ns VSS pierce_nseg
xmpe ps enb VDDH VDDH sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ thick-oxide switch, tens of kohm against a Mohm pair, picoamps off
xmne ns EN VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ thick-oxide switch
cwps ps VSS 1f $ wire load

* Feedback resistor
xmf XIN enb XOUT VDDH sg13_lv_pmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ tens of Mohm in moderate inversion, so pad leakage moves XIN little

* Bias to mid once on the medium pair
* A thick-oxide device near its threshold gives about 0.4 Gohm at typical and
* 14 Mohm at fast, where the pad pushes about 0.8 nA into XIN and must be
* held. A thin-oxide one was only 1 Mohm, which loaded the crystal with about
* 100 kohm in RUN.
xmb XIN MEDIUM MID VSS sg13_hv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends startup
