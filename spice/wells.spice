* ---------------------------------------------------------------------------
* wells.spice -- pump core well junctions
* ---------------------------------------------------------------------------
* The wells of the pump core are its ports, and their junctions sit here,
* beside the core, so that LVS compares the core alone. The parameters are
* the kit's (SkyWater sky130 parasitic diode models pw2dn, ps2nw and ps2dn),
* with two changes:
*   - rs is zero. The kit's rs of 900e-12 at area 1e12 leaves ngspice with a
*     singular matrix at the p-well node, and its operating point fails.
*   - The n-well and deep n-well area capacitance (cj) is zero. Magic's
*     extraction gives every well its area capacitance to the substrate, so
*     only the sidewall part is kept here. Magic extracts no p-well to deep
*     n-well capacitance, so pw2dn keeps both parts.
* Areas in um2 and perimeters in um are those that layout/pump_core.tcl
* prints for the drawn wells.

* ---------------------------------------------------------------------------
* Junction models
* ---------------------------------------------------------------------------

.model tonwell_pw2dn d level=3 tlevc=1 area=1e12
+ cj={sw_pw_dnw_cj*1e-12} mj=0.33982 pb=0.58758
+ cjsw={3.743e-10*1e-6} mjsw=0.23357 php=0.5348
+ cta=0.0016157 ctp=0.0008 tpb=0.0025003 tphp=0.001675
+ js=1.4693e-17 jsw=7.41e-18 n=1.0791 rs=0 ik={2.08e-9/1e-12} ikr=0
+ bv=16.38 ibv=0.00106 trs=0 eg=1.17 xti=3.0 tref=30

.model tonwell_ps2nw d level=3 tlevc=1 area=1e12
+ cj=0 mj=0.4509 pb=0.5348
+ cjsw={5.822e-10*1e-6} mjsw=0.2433 php=0.5348
+ cta=0.00165 ctp=0.0008 tpb=0.0022563 tphp=0.00165
+ js=4.21e-18 jsw=4.94e-18 n=1.0791 rs=0 ik={2.08e-9/1e-12} ikr=0
+ bv=16.848 ibv=0.00106 trs=0 eg=1.17 xti=5.2 tref=30

.model tonwell_ps2dn d level=3 tlevc=1 area=1e12
+ cj=0 mj=0.49 pb=0.5348
+ cjsw={8.1664e-10*1e-6} mjsw=0.20024 php=0.5348
+ cta=0.0016157 ctp=0.0008 tpb=0.0025003 tphp=0.001675
+ js=6.1049e-17 jsw=8.1115e-16 n=1.0791 rs=0 ik={2.08e-9/1e-12} ikr=0
+ bv=16.95 ibv=0.00106 trs=0 eg=1.17 xti=1.0 tref=30

* ---------------------------------------------------------------------------
* Well junctions of the drawn core
* ---------------------------------------------------------------------------

.subckt pump_wells pwell_a pwell_b nwell_a nwell_b vdd vss
* p-well to deep n-well
dpwa     pwell_a  vdd      tonwell_pw2dn  area=212.9 pj=58.7
dpwb     pwell_b  vdd      tonwell_pw2dn  area=212.9 pj=58.7
* substrate to n-well
dnwa     vss      nwell_a  tonwell_ps2nw  area=256.3 pj=94.2
dnwb     vss      nwell_b  tonwell_ps2nw  area=256.3 pj=94.2
* substrate to deep n-well
ddnw     vss      vdd      tonwell_ps2dn  area=600.6 pj=101.0
.ends pump_wells
