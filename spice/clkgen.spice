* ---------------------------------------------------------------------------
* clkgen.spice -- gated four-phase clock generator from its leaves
* ---------------------------------------------------------------------------
* det is sampled in the window before each clock edge; an enabled edge
* toggles one of two flip-flops, whose exclusive or is the phase bit. The
* gap chain delays the phase bit three times, and the drivers combine the
* taps into clk1..clk4 and the follower clocks clk5..clk8.

.subckt clkgen clk det clk1 clk2 clk3 clk4 clk5 clk6 clk7 clk8 vdd vss

* Inputs
xclkin   clk  ckn0 ck1                      vdd vss  clk_schmitt
xdetin   det  detn detp                     vdd vss  clk_schmitt
xedges   ck1  ckn0 ck2 ckn1 ena enb         vdd vss  clk_edges

* Samplers and toggles
xsamplea detp detn ena sfa                  vdd vss  det_sampler
xsampleb detp detn enb sfb                  vdd vss  det_sampler
xtogglea ck2  sfa  qa qan                   vdd vss  phase_toggle
xtoggleb ckn1 sfb  qb qbn                   vdd vss  phase_toggle
xphase   qa   qan  qb qbn p0 p0n            vdd vss  phase_xor

* Gaps and drivers
xgaps    p0   p1   p1n p2 p2n p3 p3n        vdd vss  gap_delay
xdrive1  p0n  p3n  clk1                     vdd vss  gate_driver
xdrive2  p0   p3   clk2                     vdd vss  gate_driver
xdrive3  p1   p2   clk3 clk5 clk7           vdd vss  pump_driver
xdrive4  p1n  p2n  clk4 clk6 clk8           vdd vss  pump_driver

.ends clkgen
