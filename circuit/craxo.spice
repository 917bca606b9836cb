* craxo top level

.subckt craxo XIN XOUT EN PD CLK CLK_VALID VDDH VDDD VSS

* Sequencer and its clock
xseqclk seq_clk feclk VDDD VSS sg13g2_buf_1
xsequencer seq_clk EN PD gap fe_en startup_en xin_bias gap_en medium dll_pre dll_run drive_en CLK_VALID lad_clk VDDD VSS sequencer

* Supply ladder
xladder lad_clk VDDH vddm mid vssm vddl vssl VSS ladder

* Start-up inverter
xstartup XIN XOUT startup_en xin_bias mid VDDH VSS startup

* Front end and output buffer
xfrontend XIN fe fe_en medium nbias pbias VDDH vddm vssm VSS frontend
xoutbuf fe medium CLK_VALID feclk CLK VDDH vddm vssm VSS outbuf
xgaptimer feclk gap_en gap VDDH VSS gaptimer

* Delay line and pulse generator
xdll fe dll_run dll_pre tap6 tap8 tap22 tap24 nbias pbias vddm vssm VSS dll
xpulsegen tap6 tap8 tap22 tap24 drive_en pp pn vddm vssm VSS pulsegen

* Level converters and switch pair
xcore pp pn drive_en XOUT VDDH vddm vssm vddl vssl VSS core

* Wire loads between blocks
cwfe fe VSS 5f
cwfeclk feclk VSS 5f
cwseq_clk seq_clk VSS 3f
cwgap gap VSS 3f
cwfe_en fe_en VSS 5f
cwstartup_en startup_en VSS 5f
cwxin_bias xin_bias VSS 5f
cwgap_en gap_en VSS 3f
cwmedium medium VSS 8f
cwdll_pre dll_pre VSS 3f
cwdll_run dll_run VSS 3f
cwdrive_en drive_en VSS 8f
cwlad_clk lad_clk VSS 5f
cwpp pp VSS 3f
cwpn pn VSS 3f
cwnbias nbias VSS 5f
cwpbias pbias VSS 5f
cwtap6 tap6 VSS 3f
cwtap8 tap8 VSS 3f
cwtap22 tap22 VSS 3f
cwtap24 tap24 VSS 3f
cwxin XIN VSS 20f
cwxout XOUT VSS 20f
.ends craxo
