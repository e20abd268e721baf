* ---------------------------------------------------------------------------
* detector.spice -- level detector, divider and comparator
* ---------------------------------------------------------------------------

.subckt detector vref range vbb det ibias vdd vss
xdivider  vref range tap vbb vdd vss  divider
xcomp     tap ibias det vdd vss       comparator
xwires    tap det vss                 detector_wires
.ends detector
