craxo front-end start-up and qualification swing on VDDH
.include $ROOT/circuit/frontend.spice
.include $ROOT/circuit/xtalpad.spice

* Supplies in START, every derived rail still at 0 V
vh vddh 0 {vdd}
vio vio 0 {vddio}
vsub sub! 0 0
vzero zero 0 0

* Enable from a kit buffer at 2 us, with every front-end node discharged
ven en_source 0 pwl(0 0 2u 0 2.002u {vdd})
xen en en_source vddh 0 sg13g2_buf_1

* Crystal pin driven through the motional resistance
* The 1 Gohm bias stands for the start-up inverter's feedback resistor.
vxin xsource 0 sin({vdd/2} 0.08 32768)
rsource xsource xin 30k
rbias xin xbias 1g
vbias xbias 0 {vdd/2}
xpad xin vio 0 xtalpad_merged
cload xin 0 10p

* Front end in START, on VDDH
xfrontend xin fe en zero zero zero vddh zero zero 0 frontend

* FE load of the delay line, output buffer and gap timer inputs with wire
cfe fe 0 8f

* Step control
* The femtofarad nodes of the starved stages need a charge tolerance far below
* the 10 fC default, or the step grows into a regenerative edge and the
* Newton solve fails (doc/failures.rst). The maximum step is T/2000, because
* at T/500 runs at the slow corner stopped at random comparator edges.
.option method=trap trtol=0.3 chgtol=1e-18

.control
set num_threads=1
set numdgt=12
save v(fe) v(xin) v(en) v(vddh)

* Drop the transit time of the pad diode to VSS
* Its 0.7 us transit time with the soft breakdown that sets the pad's
* leakage stopped the 130 mVpp run at slow with a timestep too small at the
* pad. The transit time acts only under forward bias, which XIN never
* reaches here.
altermod darea tt=0
altermod dperim tt=0

* Cold start at 160 mVpp
echo "cold start at 160 mVpp"
tran 5n 734u 0 15n
wrdata start.txt v(fe) v(xin) v(en) v(vddh)

* Qualification sweep, each run from a cold start
foreach mvpp 70 80 85 90 100 115 130
  let amplitude = $mvpp/2000
  let half = 0.5*v(vddh)[0]
  alter @vxin[sin] = [ $&half $&amplitude 32768 ]
  echo "cold start at $mvpp mVpp"
  tran 5n 734u 0 15n
  wrdata qualify_$mvpp v(fe) v(xin) v(en) v(vddh)
end
.endc
.end
