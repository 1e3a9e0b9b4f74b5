* gaylux calibration logic with its kit clock gate and output buffers

* the search runs in Icarus from gaylux_cal.vvp in the run folder, and
* libvvp runs one simulation in a process, so a deck holds one instance
* (a second one stops ngspice with a segmentation fault)

* RST_N must start high and fall after time zero, because d_cosim sets
* every input low before the flops wait on it, so a reset held from time
* zero makes no edge and leaves them unknown
.subckt gaylux_logic CLK RST_N CAL_START DOUT TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 HALF QUARTER CAL_DONE FORCE_CODE FORCED_TRIM4 FORCED_TRIM3 FORCED_TRIM2 FORCED_TRIM1 FORCED_TRIM0 FORCED_HALF FORCED_QUARTER VDD VSS

* clock gate
xclock_gate CLK gate VSS VSS VDD VDD gated_clock sky130_fd_sc_hd__dlclkp_1

* inputs
aclock [%vd(gated_clock VSS)] [gated_clock_d] gaylux_logic_in
ainputs [%vd(RST_N VSS) %vd(CAL_START VSS) %vd(DOUT VSS)]
+ [rst_n_d cal_start_d dout_d] gaylux_logic_in
aforce [%vd(FORCE_CODE VSS) %vd(FORCED_TRIM4 VSS) %vd(FORCED_TRIM3 VSS) %vd(FORCED_TRIM2 VSS)
+ %vd(FORCED_TRIM1 VSS) %vd(FORCED_TRIM0 VSS) %vd(FORCED_HALF VSS) %vd(FORCED_QUARTER VSS)]
+ [force_code_d forced_trim4_d forced_trim3_d forced_trim2_d forced_trim1_d forced_trim0_d forced_half_d
+ forced_quarter_d]
+ gaylux_logic_in

* search
asearch [gated_clock_d rst_n_d cal_start_d dout_d force_code_d
+ forced_trim4_d forced_trim3_d forced_trim2_d forced_trim1_d forced_trim0_d forced_half_d forced_quarter_d]
+ [trim4_d trim3_d trim2_d trim1_d trim0_d half_d quarter_d cal_done_d enable_d]
+ gaylux_logic_search

* outputs
aoutputs [trim4_d trim3_d trim2_d trim1_d trim0_d half_d quarter_d cal_done_d enable_d]
+ [%vd(trim4_a VSS) %vd(trim3_a VSS) %vd(trim2_a VSS) %vd(trim1_a VSS)
+ %vd(trim0_a VSS) %vd(half_a VSS) %vd(quarter_a VSS) %vd(cal_done_a VSS) %vd(gate VSS)]
+ gaylux_logic_out

xbuffer_trim4 trim4_a VSS VSS VDD VDD TRIM4 sky130_fd_sc_hd__buf_2
xbuffer_trim3 trim3_a VSS VSS VDD VDD TRIM3 sky130_fd_sc_hd__buf_2
xbuffer_trim2 trim2_a VSS VSS VDD VDD TRIM2 sky130_fd_sc_hd__buf_2
xbuffer_trim1 trim1_a VSS VSS VDD VDD TRIM1 sky130_fd_sc_hd__buf_2
xbuffer_trim0 trim0_a VSS VSS VDD VDD TRIM0 sky130_fd_sc_hd__buf_2
xbuffer_half half_a VSS VSS VDD VDD HALF sky130_fd_sc_hd__buf_2
xbuffer_quarter quarter_a VSS VSS VDD VDD QUARTER sky130_fd_sc_hd__buf_2
xbuffer_cal_done cal_done_a VSS VSS VDD VDD CAL_DONE sky130_fd_sc_hd__buf_2

* the adc bridges stand for a kit flop's input, the cosim delay for its
* clock to output, and the dac edges for the slope of a kit gate
.model gaylux_logic_in adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=10p fall_delay=10p
.model gaylux_logic_search d_cosim simulation="ivlng"
+ sim_args=["gaylux_cal.vvp"] delay=300p
.model gaylux_logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=100p t_fall=100p

.ends gaylux_logic
