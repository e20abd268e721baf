* ---------------------------------------------------------------------------
* tonwell_cosim.spice -- whole circuit, control logic in Icarus
* ---------------------------------------------------------------------------
* The deck defines the d_cosim model ctrl_image, because only the deck
* knows the project's path to build/cosim/ctrl.vvp. The bridges switch at
* vdd/2 with 1 ns edges; the logic is not in the regulation path.

.subckt tonwell_cosim vdd vss vbb vref clk range rst_n ready
xanalog  vdd vss vbb vref clk range det     tonwell_analog
actrlin  [clk rst_n range det] [clk_d rst_n_d range_d det_d]  ctrl_in
actrl    [clk_d rst_n_d range_d det_d] [ready_d]              ctrl_image
actrlout [ready_d] [ready]                                    ctrl_out
.model ctrl_in  adc_bridge(in_low={vdd/2} in_high={vdd/2})
.model ctrl_out dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
.ends tonwell_cosim
