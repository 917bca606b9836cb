* craxo supplies, control pins and output loads
* The including deck sets pd_level, pd_release and en_stop, places the
* crystal and the pads, and includes the sequencer as gates or under d_cosim.
.include $ROOT/circuit/craxo.spice

* Supplies
vh vddh 0 {vdd}
vd vddd 0 {vdd}
vdrive vdrive 0 {vdd}
vio vio 0 {vddio}
vsub sub! 0 0

* Control pins from kit buffers
* PD falls from pd_level at pd_release, and EN falls at en_stop.
ven en_source 0 pwl(0 {vdd} {en_stop} {vdd} {en_stop+20n} 0)
vpd pd_source 0 pwl(0 {pd_level} {pd_release} {pd_level} {pd_release+20n} 0)
xbuf_en en en_source vdrive 0 sg13g2_buf_1
xbuf_pd pd pd_source vdrive 0 sg13g2_buf_1

* Macro and its output loads
xcraxo xin xout en pd clk clk_valid vddh vddd 0 craxo
xcapture captured captured_n clk clk_valid vdrive vdrive 0 sg13g2_dfrbp_1
cwclk clk 0 20f
cwclk_valid clk_valid 0 20f
