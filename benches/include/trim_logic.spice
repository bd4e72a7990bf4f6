* ngspice lowers the case of sim_args, so a command bench links the .vvp into
* its own run folder and replaces the whole path with a lower-case one.
.model trim_logic_cosim d_cosim (simulation="ivlng" sim_args=["$ROOT/build/cosim/autreg_trim.vvp"] delay=0.3n)

* A single threshold at half the rail keeps an edge from passing through the
* unknown state, which Verilog would count as a second clock edge.
.model trim_logic_input adc_bridge (in_low={vddl/2} in_high={vddl/2} rise_delay=50p fall_delay=50p)
.model trim_logic_output dac_bridge (out_low=0 out_high={vddl} out_undef={vddl/2} t_rise=1n t_fall=1n)

* bench inputs, read low when left open
rtrim_rst_n trim_rst_n vss 100meg
rtrim_start trim_start vss 100meg
rtrim_load trim_load vss 100meg
rtrim_code4 trim_code4 vss 100meg
rtrim_code3 trim_code3 vss 100meg
rtrim_code2 trim_code2 vss 100meg
rtrim_code1 trim_code1 vss 100meg
rtrim_code0 trim_code0 vss 100meg

* ready is driven by the converter's vddl-good pin and read high in a bench without the gate driver
rtrim_ready ready vddl 100meg

atrim_inputs [clk trim_rst_n ready trim_start trim_load trim_code4 trim_code3 trim_code2 trim_code1 trim_code0
+ decision]
+ [trim_logic_clk trim_logic_rst_n trim_logic_ready trim_logic_start trim_logic_load trim_logic_code4
+ trim_logic_code3 trim_logic_code2 trim_logic_code1 trim_logic_code0 trim_logic_decision] trim_logic_input

* pins map to the wrapper's vectors most significant bit first
atrim_logic [trim_logic_clk trim_logic_rst_n trim_logic_ready trim_logic_start trim_logic_load trim_logic_code4
+ trim_logic_code3 trim_logic_code2 trim_logic_code1 trim_logic_code0 trim_logic_decision]
+ [trim_logic_en trim_logic_sel_ref trim_logic_t4 trim_logic_t3 trim_logic_t2 trim_logic_t1 trim_logic_t0
+ trim_logic_busy trim_logic_done] trim_logic_cosim

atrim_outputs [trim_logic_en trim_logic_sel_ref trim_logic_t4 trim_logic_t3 trim_logic_t2 trim_logic_t1 trim_logic_t0
+ trim_logic_busy trim_logic_done]
+ [trim_drive_en trim_drive_sel_ref trim_drive_t4 trim_drive_t3 trim_drive_t2 trim_drive_t1 trim_drive_t0
+ trim_busy trim_done] trim_logic_output

* output cells
xtrim_buffer_en trim_drive_en vss vss vddl vddl en sky130_fd_sc_hd__buf_2
xtrim_buffer_sel_ref trim_drive_sel_ref vss vss vddl vddl sel_ref sky130_fd_sc_hd__buf_2
xtrim_buffer_t4 trim_drive_t4 vss vss vddl vddl t4 sky130_fd_sc_hd__buf_2
xtrim_buffer_t3 trim_drive_t3 vss vss vddl vddl t3 sky130_fd_sc_hd__buf_2
xtrim_buffer_t2 trim_drive_t2 vss vss vddl vddl t2 sky130_fd_sc_hd__buf_2
xtrim_buffer_t1 trim_drive_t1 vss vss vddl vddl t1 sky130_fd_sc_hd__buf_2
xtrim_buffer_t0 trim_drive_t0 vss vss vddl vddl t0 sky130_fd_sc_hd__buf_2
