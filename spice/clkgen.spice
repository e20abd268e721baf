* ---------------------------------------------------------------------------
* clkgen.spice -- gated four-phase clock generator from its leaves
* ---------------------------------------------------------------------------
* det is sampled in the window before each clock edge, and an enabled edge
* toggles one of two flip-flops, whose exclusive or is the phase bit. The
* gap chain delays the phase bit by a gap (p1), the precharge time (p2) and
* another gap (p3). Each edge of the phase bit runs one half cycle: clk4 or
* clk3 rises at p0, clk2 or clk1 is low from p1 to p2, and the pump clock
* falls again at p3. Once the taps agree the pump parks with both pump
* nodes low and every boosted-node driver (clk1, clk2, clk7, clk8) high, so
* a parked gate or wg node rests at its clamped top of 0 V and the
* first edge it sees after a stop of any length is a falling one.

.subckt clkgen clk det clk1 clk2 clk3 clk4 clk7 clk8 vdd vss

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
xdrive1  p1n  p2   clk1                     vdd vss  gate_driver
xdrive2  p1   p2n  clk2                     vdd vss  gate_driver
xdrive3  p0   p3n  clk3 clk7                vdd vss  pump_driver
xdrive4  p0n  p3   clk4 clk8                vdd vss  pump_driver

.ends clkgen
