* ---------------------------------------------------------------------------
* wires.spice -- estimated wire loads between Tonwell blocks
* ---------------------------------------------------------------------------
* Estimates for the undrawn blocks and the routing between blocks. A block
* loses its entries here once its extracted layout carries the real figures.
* The pump core is drawn, so its MIM bottom plates on the clocks come from
* its extraction and are no longer estimated here.

* ---------------------------------------------------------------------------
* Top level
* ---------------------------------------------------------------------------

.subckt tonwell_wires clk1 clk2 clk3 clk4 clk7 clk8 det ibias vbb vss
* routing between blocks, about 0.1 fF/um
cwire1   clk1  vss  10f
cwire2   clk2  vss  10f
cwire3   clk3  vss  20f
cwire4   clk4  vss  20f
cwire7   clk7  vss  10f
cwire8   clk8  vss  10f
cdet     det   vss  5f
cibias   ibias vss  5f
cvbb     vbb   vss  20f
.ends tonwell_wires

* ---------------------------------------------------------------------------
* Level detector
* ---------------------------------------------------------------------------

.subckt detector_wires tap det vss
ctap     tap   vss  5f
cdet     det   vss  3f
.ends detector_wires
