sequencer wake-up and stop at gate level
* Gear integration for the fast logic edges on a millisecond run

.include $ROOT/build/sequencer/sequencer.spice

.param per=30.517578125u
.param tpd={2.3*per}
.param tgap={tpd+3*per}
.param ten={110.75*per}
.option method=gear

* Supplies, with the input drivers apart so that VDDD holds only the block
vvddd vddd 0 {vdd}
vdrive vdrive 0 {vdd}

* Stimulus
* The clock is a sine squared by a kit inverter. A pulse source at this period
* puts two breakpoints one rounding step apart and stops the run.
vclk clk_sine 0 sin({vdd/2} {vdd/2} {1/per})
xclkpre clk_src clk_sine vdrive 0 sg13g2_inv_1
vpd pd_src 0 pwl(0 {vdd} {tpd} {vdd} {tpd+1n} 0)
ven en_src 0 pwl(0 {vdd} {ten} {vdd} {ten+1n} 0)
vgap gap_src 0 pwl(0 {vdd} {tgap} {vdd} {tgap+1n} 0)

* Input buffers
xclkbuf clk clk_src vddd 0 sg13g2_buf_1
xpdbuf pd pd_src vdrive 0 sg13g2_buf_1
xenbuf en en_src vdrive 0 sg13g2_buf_1
xgapbuf gap gap_src vdrive 0 sg13g2_buf_1

xsequencer clk en pd gap fe_en startup_en xin_bias gap_en medium dll_pre dll_run drive_en clk_valid lad_clk vddd 0 sequencer

* Output loads
cfe_en fe_en 0 5f
cstartup_en startup_en 0 5f
cxin_bias xin_bias 0 5f
cgap_en gap_en 0 5f
cmedium medium 0 5f
cdll_pre dll_pre 0 5f
cdll_run dll_run 0 5f
cdrive_en drive_en 0 5f
cclk_valid clk_valid 0 20f
clad_clk lad_clk 0 5f

.tran {per/500} {114*per}

.control
run
let per = 30.517578125e-6
let vd = v(vddd)[0]
let half = vd/2

* First counted edge, the first CLK rise after GAP falls
meas tran t_gap when v(gap)=half fall=1
meas tran t_pd when v(pd)=half fall=1
meas tran t_first when v(clk)=half rise=1 td=t_gap
let first = t_first
let first_edge_cycles = (t_first - t_pd)/per
echo "first_edge_cycles = $&first_edge_cycles"

* Milestones in cycles from the first counted edge
meas tran t_xin_bias when v(xin_bias)=half rise=1 td=t_pd
meas tran t_medium when v(medium)=half rise=1 td=t_pd
meas tran t_drive when v(drive_en)=half rise=1 td=t_pd
meas tran t_valid when v(clk_valid)=half rise=1 td=t_pd
meas tran t_startup_off when v(startup_en)=half fall=1 td=t_pd
let xin_bias_cycle = floor((t_xin_bias - first)/per + 0.25)
let medium_cycle = floor((t_medium - first)/per + 0.25)
let handoff_cycle = floor((t_drive - first)/per + 0.25)
let startup_off_cycle = floor((t_startup_off - first)/per + 0.25)
let clk_valid_cycles = (t_valid - first)/per
echo "xin_bias_cycle = $&xin_bias_cycle"
echo "medium_cycle = $&medium_cycle"
echo "handoff_cycle = $&handoff_cycle"
echo "startup_off_cycle = $&startup_off_cycle"
echo "clk_valid_cycles = $&clk_valid_cycles"

* DLL_RUN from SETTLE through the first burst, then the second burst
meas tran t_dll when v(dll_run)=half rise=1 td=t_pd
meas tran t_burst1_end when v(dll_run)=half fall=1 td=t_pd
meas tran t_burst2 when v(dll_run)=half rise=2 td=t_pd
meas tran t_burst2_end when v(dll_run)=half fall=2 td=t_pd
let dll_run_cycle = floor((t_dll - first)/per + 0.25)
let burst1_end_cycle = floor((t_burst1_end - first)/per + 0.25)
let burst2_cycle = floor((t_burst2 - first)/per + 0.25)
let burst2_end_cycle = floor((t_burst2_end - first)/per + 0.25)
echo "dll_run_cycle = $&dll_run_cycle"
echo "burst1_end_cycle = $&burst1_end_cycle"
echo "burst2_cycle = $&burst2_cycle"
echo "burst2_end_cycle = $&burst2_end_cycle"

* Ladder clock periods before and after the handoff
let t_start_window = first + 2*per
meas tran t_lad_start1 when v(lad_clk)=half rise=1 td=t_start_window
meas tran t_lad_start2 when v(lad_clk)=half rise=2 td=t_start_window
let t_run_window = first + 50*per
meas tran t_lad_run1 when v(lad_clk)=half rise=1 td=t_run_window
meas tran t_lad_run2 when v(lad_clk)=half rise=2 td=t_run_window
meas tran t_lad_run_fall when v(lad_clk)=half fall=1 td=t_lad_run1
let lad_clk_start_cycles = (t_lad_start2 - t_lad_start1)/per
let lad_clk_run_cycles = (t_lad_run2 - t_lad_run1)/per
let lad_clk_run_high_cycles = (t_lad_run_fall - t_lad_run1)/per
echo "lad_clk_start_cycles = $&lad_clk_start_cycles"
echo "lad_clk_run_cycles = $&lad_clk_run_cycles"
echo "lad_clk_run_high_cycles = $&lad_clk_run_high_cycles"

* Stop, with CLK_VALID falling after a whole CLK high phase
meas tran t_en when v(en)=half fall=1
meas tran t_valid_fall when v(clk_valid)=half fall=1 td=t_en
meas tran t_drive_fall when v(drive_en)=half fall=1 td=t_en
let t_look = t_valid_fall - per
meas tran t_last_rise when v(clk)=half rise=1 td=t_look
meas tran t_last_fall when v(clk)=half fall=1 td=t_look
meas tran valid_at_last_rise find v(clk_valid) at=t_last_rise
meas tran clk_at_valid_fall find v(clk) at=t_valid_fall
let last_high = t_last_fall - t_last_rise
let clk_valid_last_high_whole = (abs(last_high - per/2) lt per/50) * (valid_at_last_rise gt half) * (clk_at_valid_fall lt half)
let en_to_clk_valid_cycles = (t_valid_fall - t_en)/per
let clk_valid_to_reset_cycles = (t_drive_fall - t_valid_fall)/per
echo "clk_valid_last_high_whole = $&clk_valid_last_high_whole"
echo "en_to_clk_valid_cycles = $&en_to_clk_valid_cycles"
echo "clk_valid_to_reset_cycles = $&clk_valid_to_reset_cycles"

* VDDD power over two whole RUN frames after the handoff
let t_frame = first + 49*per - per/4
let t_frame_end = t_frame + 64*per
meas tran i_run avg i(vvddd) from=t_frame to=t_frame_end
let sequencer_nw = -i_run*vd*1e9
echo "sequencer_nw = $&sequencer_nw"

* Outputs sampled between edges, counting mid-rail values and any high in PD
linearize v(fe_en) v(startup_en) v(xin_bias) v(gap_en) v(medium) v(dll_pre) v(dll_run) v(drive_en) v(clk_valid) v(lad_clk)
let settled = time gt per/8
let during_pd = settled * (time lt t_pd)
let low = 0.1*vd
let high = 0.9*vd
let mid_rail_outputs = 0
let outputs_high_in_pd = 0
foreach out fe_en startup_en xin_bias gap_en medium dll_pre dll_run drive_en clk_valid lad_clk
  let level = v($out)
  let mid_rail_outputs = mid_rail_outputs + mean(settled * (level gt low) * (level lt high)) * length(level)
  let outputs_high_in_pd = outputs_high_in_pd + mean(during_pd * (level gt low)) * length(level)
end
echo "mid_rail_outputs = $&mid_rail_outputs"
echo "outputs_high_in_pd = $&outputs_high_in_pd"
.endc
.end
