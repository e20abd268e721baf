* ---------------------------------------------------------------------------
* wires.spice -- estimated wire loads between Tonwell blocks
* ---------------------------------------------------------------------------
* Estimates for the undrawn blocks. A block loses its entry here once its
* extracted layout carries the real figures. The MIM bottom plates (metal 3,
* facing the drivers) sit on clk1..clk4: the kit's MIM model has no
* bottom-plate capacitance, so it is carried here.

* ---------------------------------------------------------------------------
* Top level
* ---------------------------------------------------------------------------

.subckt tonwell_wires clk1 clk2 clk3 clk4 det ibias vbb vss
* MIM bottom plates, 4.0 pF and 0.4 pF plates, about 25 fF per pF
cplate3  clk3  vss  100f
cplate4  clk4  vss  100f
cplate1  clk1  vss  10f
cplate2  clk2  vss  10f
* routing, about 0.1 fF/um
cwire1   clk1  vss  10f
cwire2   clk2  vss  10f
cwire3   clk3  vss  20f
cwire4   clk4  vss  20f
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
