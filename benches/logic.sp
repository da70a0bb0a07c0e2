* Conversion logic, ramp_ctrl in Icarus through d_cosim

* Bridge and logic timing
* The input bridges add only 10 ps, because the clock and the comparator already pass through kit cells
* at transistor level. d_cosim adds 0.2 ns, about the kit flip-flop's clock-to-output delay at a light load,
* and the output bridges give that flip-flop's 0.1 ns edges. Both thresholds sit at half the bench's vddd,
* so there is no band of unknown between them.
.model logic_input adc_bridge (in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p)
.model logic_output dac_bridge (out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=100p t_fall=100p)

* Run one transient per ngspice process. Icarus cannot be started twice in one process, so a second
* tran, or a reset, leaves d_cosim with no ports and the outputs frozen, with only a warning.
.model logic_ramp_ctrl d_cosim (simulation="ivlng" sim_args=["$ROOT/build/logic/ramp_ctrl.vvp"] delay=200p)

* Inputs
alogic_inputs [comp_logic start rst_n clk] [comp_bit start_bit rst_n_bit clk_bit] logic_input

* Logic
* Each vector lists its most significant bit first, as in the inputs and outputs ports of ramp_ctrl_cosim.
alogic [comp_bit start_bit rst_n_bit clk_bit]
+ [done_bit rst_ramp_bit code9_bit code8_bit code7_bit code6_bit code5_bit code4_bit code3_bit code2_bit code1_bit code0_bit]
+ logic_ramp_ctrl

* Outputs
* done and the code change on the same clock edge, so read the code half a clock after done rises.
* Through the operating point every output is low, which leaves the ramp switch open until the logic's
* own reset raises rst_ramp_logic about 0.3 ns into the transient.
alogic_outputs [done_bit rst_ramp_bit code9_bit code8_bit code7_bit code6_bit code5_bit code4_bit code3_bit code2_bit code1_bit code0_bit]
+ [done rst_ramp_logic code9 code8 code7 code6 code5 code4 code3 code2 code1 code0]
+ logic_output

* Input pin loads
* Summed from the kit's typical Liberty on the synthesised netlist, before clock-tree synthesis.
xload_clk clk 0 cparasitic c=85f
xload_comp comp_logic 0 cparasitic c=3f
xload_start start 0 cparasitic c=6f
xload_rst_n rst_n 0 cparasitic c=10f
