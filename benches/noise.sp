* FINCAL noise: input-referred noise of the biquad with the switches held in each phase
.include cells/ota.spice
.include cells/s2r.spice
.include cells/s2r_core.spice
.include cells/integrator.spice
.include cells/integrator_b.spice
.include cells/biquad.spice

* ngspice has no periodic noise analysis. The S-2R noise is estimated from .noise with the
* switches held in phase 1 and then in phase 2, weighted by the duty that gives 5.0 MHz.

* supplies, bias and references
vdd vdd 0 {vdd}
iba iba 0 10u
ibb ibb 0 10u
vocma vocma 0 0.36
vocmb vocmb 0 0.45

* static phases
vph1 ph1s 0 {vdd}
vph2 ph2s 0 0
rph1 ph1s ph1 50
rph2 ph2s ph2 50

* Differential input from one source, as .noise needs. The 100 ohm source resistors are kept
* silent, so the figure is the filter's own noise.
vcm cm 0 0.3
vdiff diff 0 dc 0 ac 1
einp sp cm diff 0 0.5
einn sn cm diff 0 -0.5
rinp sp inp 100 noisy=0
rinn sn inn 100 noisy=0

xdut inp inn outp outn ap an ap an bp bn bp bn vocma vocmb iba ibb ph1 ph2 vdd 0 biquad

* output load
clp outp 0 2p
cln outn 0 2p

* rppd noise check: one S-2R unit against an ideal resistor set to its measured value
vchkr chkr 0 dc 0.1
xchkr chkr 0 0 rppd w=2.5u l=13.66u b=0
vchk chk 0 dc 0 ac 1
xchk chk chko 0 rppd w=2.5u l=13.66u b=0
rchko chko 0 1e12 noisy=0
videal ideal 0 dc 0 ac 1
rideal ideal idealo 1.4k
ridealo idealo 0 1e12 noisy=0

.control
set wr_singlescale
set wr_vecnames
option noinit
op
let supply = v(vdd)
set supply_volts = $&supply

foreach phase 1 2
  if $phase = 1
    alter vph1 dc = $supply_volts
    alter vph2 dc = 0
  else
    alter vph1 dc = 0
    alter vph2 dc = $supply_volts
  end

  save outp outn
  ac dec 50 100k 50meg
  let h = v(outp) - v(outn)
  wrdata response_ph{$phase}.txt h

  * .noise returns nothing when a save list is set
  delete all
  noise v(outp,outn) vdiff dec 50 100k 5.5meg
  setplot previous
  wrdata noise_ph{$phase}.txt inoise_spectrum
end

* rppd noise check, 1 when the kit's resistor makes its thermal noise
op
let unit_ohms = 0.1 / (-i(vchkr))
alter rideal = $&unit_ohms
noise v(chko) vchk lin 3 1meg 2meg
setplot previous
let unit_noise = onoise_spectrum[1]
set unit_density = $&unit_noise
noise v(idealo) videal lin 3 1meg 2meg
setplot previous
let ratio = $unit_density / onoise_spectrum[1]
echo "rppd_noise_ratio = $&ratio"
.endc
