craxo sequencer power at gate level in RUN
.include $ROOT/build/sequencer/sequencer.spice
.include $ROOT/build/sequencer/preset_run.ic

.param period=30.5135u

* Supplies
* VDDD feeds the sequencer and its clock buffer alone, as in the macro, and
* the stimulus has a supply of its own.
vvddd vddd 0 {vdd}
vdrive vdrive 0 {vdd}

* Clock from the output buffer's FECLK through the clock buffer
* A pulse squared by a kit inverter gives real edges, and starts the clock
* low as the preset assumes.
vclk clk_source 0 pulse({vdd} 0 {period/2} 20n 20n {period/2-20n} {period})
xclkpre feclk clk_source vdrive 0 sg13g2_inv_1
xseqclk seq_clk feclk vddd 0 sg13g2_buf_1
cwfeclk feclk 0 5f
cwseq_clk seq_clk 0 3f

* Pins in RUN, EN high, PD and GAP low
xenbuf en vdrive vdrive 0 sg13g2_buf_1
xpdbuf pd 0 vdrive 0 sg13g2_buf_1
xgapbuf gap 0 vdrive 0 sg13g2_buf_1

xsequencer seq_clk en pd gap fe_en startup_en xin_bias gap_en medium dll_pre dll_run drive_en clk_valid lad_clk vddd 0 sequencer

* Loads of the analog blocks and the CLK_VALID pin, with wire
cfe_en fe_en 0 5f
cstartup_en startup_en 0 5f
cxin_bias xin_bias 0 5f
cgap_en gap_en 0 3f
cmedium medium 0 8f
cdll_pre dll_pre 0 3f
cdll_run dll_run 0 3f
cdrive_en drive_en 0 8f
cclk_valid clk_valid 0 20f
clad_clk lad_clk 0 5f

* Step control
* The macro decks' setting. A step of a fiftieth of a period, and Gear at
* the default charge tolerance, both stopped with a timestep too small at a
* clock edge.
.option method=trap trtol=1 chgtol=1e-15 klu
.tran {period/500} {66.25*period} 0 {period/500}

.control
set num_threads=1
run
rusage traniter accept rejected

* Average over two 32-cycle frames after a settling cycle
meas tran sequencer_a avg i(vvddd) from=61.027u to=2013.891u
.endc
.end
