* Sequencer under d_cosim
.subckt sequencer CLK EN PD GAP FE_EN STARTUP_EN XIN_BIAS GAP_EN MEDIUM DLL_PRE DLL_RUN DRIVE_EN CLK_VALID LAD_CLK VDDD VSS

* Input buffers
* Every pin passes through a kit buffer on VDDD, so the analog side sees real
* edges and real loads. make sequencer-cosim compiles the RTL with its preset
* wrapper.
xbuf_clk clk_b CLK VDDD VSS sg13g2_buf_1
xbuf_en en_b EN VDDD VSS sg13g2_buf_1
xbuf_pd pd_b PD VDDD VSS sg13g2_buf_1
xbuf_gap gap_b GAP VDDD VSS sg13g2_buf_1

* RUN preset
* With seq_preset = 1 the wrapper loads RUN, late in its frame, at the start
* of the run, so a bench can start in steady operation.
vpreset preset_a VSS pwl(0 {seq_preset*vdd} 2n {seq_preset*vdd} 2.1n 0)

* Bridges into the logic
aadc [clk_b en_b pd_b gap_b preset_a] [clk_d en_d pd_d gap_d preset_d] seq_adc
.model seq_adc adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}

* Logic in the order of the module ports
alogic [clk_d en_d pd_d gap_d preset_d]
+ [fe_en_d startup_en_d xin_bias_d gap_en_d medium_d dll_pre_d dll_run_d drive_en_d clk_valid_d lad_clk_d] seq_logic
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer/sequencer_preset.vvp"]

* Bridges out of the logic
adac [fe_en_d startup_en_d xin_bias_d gap_en_d medium_d dll_pre_d dll_run_d drive_en_d clk_valid_d lad_clk_d]
+ [fe_en_a startup_en_a xin_bias_a gap_en_a medium_a dll_pre_a dll_run_a drive_en_a clk_valid_a lad_clk_a] seq_dac
.model seq_dac dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

* Output buffers
xbuf_fe_en FE_EN fe_en_a VDDD VSS sg13g2_buf_1
xbuf_startup_en STARTUP_EN startup_en_a VDDD VSS sg13g2_buf_1
xbuf_xin_bias XIN_BIAS xin_bias_a VDDD VSS sg13g2_buf_1
xbuf_gap_en GAP_EN gap_en_a VDDD VSS sg13g2_buf_1
xbuf_medium MEDIUM medium_a VDDD VSS sg13g2_buf_1
xbuf_dll_pre DLL_PRE dll_pre_a VDDD VSS sg13g2_buf_1
xbuf_dll_run DLL_RUN dll_run_a VDDD VSS sg13g2_buf_1
xbuf_drive_en DRIVE_EN drive_en_a VDDD VSS sg13g2_buf_1
xbuf_clk_valid CLK_VALID clk_valid_a VDDD VSS sg13g2_buf_1
xbuf_lad_clk LAD_CLK lad_clk_a VDDD VSS sg13g2_buf_1

* Wire load
cwire_clk_b clk_b VSS 1f
cwire_en_b en_b VSS 1f
cwire_pd_b pd_b VSS 1f
cwire_gap_b gap_b VSS 1f
cwire_fe_en fe_en_a VSS 1f
cwire_startup_en startup_en_a VSS 1f
cwire_xin_bias xin_bias_a VSS 1f
cwire_gap_en gap_en_a VSS 1f
cwire_medium medium_a VSS 1f
cwire_dll_pre dll_pre_a VSS 1f
cwire_dll_run dll_run_a VSS 1f
cwire_drive_en drive_en_a VSS 1f
cwire_clk_valid clk_valid_a VSS 1f
cwire_lad_clk lad_clk_a VSS 1f
.ends sequencer
