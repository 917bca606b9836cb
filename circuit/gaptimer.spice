* Gap timer
.subckt gaptimer FE EN GAP VDDH VSS

* Phase gating
* Each FE phase has its own ramp, held at VSS while the other phase runs, so
* both edges restart the timer with no pulse generator.
xenbp enb EN VDDH VDDH sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic
xenbn enb EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum logic
xhighp1 highb FE VDDH VDDH sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic
xhighp2 highb EN VDDH VDDH sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic
xhighn1 highb FE highs VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum logic
xhighn2 highs EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum logic
xlowp1 lows FE VDDH VDDH sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic
xlowp2 low enb lows VDDH sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic
xlown1 low FE VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum logic
xlown2 low enb VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum logic
xlowbp lowb low VDDH VDDH sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic
xlowbn lowb low VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum logic

* High-phase ramp
* The charging current is the off-state leakage of a PMOS with its gate at
* VDDH, so no bias branch runs. The switch sits on the supply side to keep
* the limiter's wide drain from dumping charge onto the ramp.
xhsw hsup highb VDDH VDDH sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ switch, far stronger than the limiter
xhlim hramp VDDH hsup VDDH sg13_lv_pmos w=14u l=0.13u as=4.76p ad=4.76p ps=28.68u pd=28.68u $ its leakage sets the trip near one period at typical
xhrst hramp highb VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ clears 10 fF in nanoseconds
xhcap hramp VSS cap_cmim w=1.5u l=1.5u $ 3.4 fF beside about 25 fF of limiter drain, which scales with its leakage
cwhsup hsup VSS 1f $ wire load
cwhramp hramp VSS 1f $ wire load

* Low-phase ramp
xlsw lsup lowb VDDH VDDH sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ switch
xllim lramp VDDH lsup VDDH sg13_lv_pmos w=14u l=0.13u as=4.76p ad=4.76p ps=28.68u pd=28.68u $ matches the high-phase limiter
xlrst lramp lowb VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ clears the ramp
xlcap lramp VSS cap_cmim w=1.5u l=1.5u $ as the high-phase ramp
cwlsup lsup VSS 1f $ wire load
cwlramp lramp VSS 1f $ wire load

* Trip detectors
* Thick-oxide inverters keep the current drawn by a ramp resting near VDDH/4 in the picoamps.
xhdetp hdet hramp VDDH VDDH sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ trip near VDDH/2 with the NMOS below
xhdetn hdet hramp VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ thick oxide for low leakage
xldetp ldet lramp VDDH VDDH sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as the high-phase detector
xldetn ldet lramp VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as the high-phase detector

* Output
xgapp1 GAP hdet VDDH VDDH sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic
xgapp2 GAP ldet VDDH VDDH sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic
xgapn1 GAP hdet gaps VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum logic
xgapn2 gaps ldet VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum logic

* Wire load
cwenb enb VSS 1f
cwhighb highb VSS 1f
cwhighs highs VSS 0.5f
cwlow low VSS 1f
cwlows lows VSS 0.5f
cwlowb lowb VSS 1f
cwhdet hdet VSS 1f
cwldet ldet VSS 1f
cwgaps gaps VSS 0.5f
.ends gaptimer
