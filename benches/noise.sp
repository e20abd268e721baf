* Tonwell detector noise: divider and comparator first stage at the trip
* ---------------------------------------------------------------------------
* noise.sp -- input-referred detector noise estimate from .noise
* ---------------------------------------------------------------------------
.option num_threads=1
.option sparse
.include $ROOT/spice/wires.spice
.include $ROOT/spice/detector.spice

* ---------------------------------------------------------------------------
* Operating point at the level
* ---------------------------------------------------------------------------
.param rng  = 0
.param vset = -0.5

Vsupply  vdd 0         {vdd}
Vvref    vref_in 0     {vref}
Rvref    vref_in vref  1k
Vrange   range 0       {rng*vdd}
Vvbb     vbb 0         dc {vset} ac 1

Xbias    ibias vdd 0 bias
Xdetect  vref range vbb det ibias vdd 0 detector

* ---------------------------------------------------------------------------
* Noise at each range
* ---------------------------------------------------------------------------
* ngspice has no periodic noise analysis, so the comparator is taken as a
* linear first stage at its operating point near the trip, where its gain
* from VBB is flat within 30 mV. The spectra are in V/rtHz. The output noise
* of that stage over 1 kHz to 1 GHz, divided by its gain from VBB at 1 kHz,
* gives the input-referred figure. Flicker noise below 1 kHz is left to the
* offset rows. KLU breaks .noise, so the sparse solver is used.
.control
set num_threads=1
foreach select 0 1
  alterparam rng = $select
  if $select = 0
    alterparam vset = -0.5
  else
    alterparam vset = -1.0
  end
  reset
  noise v(xdetect.xcomp.da, xdetect.xcomp.db) vvbb dec 10 1k 1g
  set total = "$&onoise_total"
  setplot previous
  let gain = onoise_spectrum[0] / inoise_spectrum[0]
  let rms = $total / gain * 1e6
  let at1m = inoise_spectrum[30] * 1e9
  if $select = 0
    echo "noise_0v5_uv = $&rms"
    echo "density_0v5_nv = $&at1m"
    echo "stage_gain_0v5 = $&gain"
  else
    echo "noise_1v0_uv = $&rms"
    echo "density_1v0_nv = $&at1m"
    echo "stage_gain_1v0 = $&gain"
  end
  destroy all
end
.endc
.end
