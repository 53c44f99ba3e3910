* FINCAL tracking: the replica's ramp at a fixed duty, phases from a copy of the duty generator's drivers
.include cells/replica.spice
.include cells/replica_ota.spice
.include cells/s2r.spice
.include cells/and_gate.spice
.include cells/transmission_gate.spice
.include cells/strongarm.spice
.include cells/bias.spice
* phase_driver: scripts/tracking.py takes it from benches/tracking_block.sp

.option method=gear reltol=1e-3
.param period=10n duty=0.5

* supplies, bias and the VREF string
vdd vdd 0 {vdd}
vref vref 0 0.9
iib 0 ibias 10u
vpd pd 0 0
xbias ibias vref pd iba ibb ibr ibd vocma vocmb vocmr vgpre prep pren betap betan vdd vdd 0 bias
ria vdd iba 10k
rib vdd ibb 10k
rid vdd ibd 10k

* phases
vx x 0 pulse(0 {vdd} 0 30p 30p {duty*period - 30p} {period})
xphases x ph1 ph2 vdd 0 phase_driver
cwph1 ph1 0 100f
cwph2 ph2 0 100f

* Reset for 30 periods, then 16 periods of ramp. The ramp is read 12 periods apart at the same
* point of the cycle, so each end carries the same ripple.
vrst rst 0 pwl(0 {vdd} 300.2n {vdd} 300.3n 0)
vint int 0 pwl(0 0 310.3n 0 310.4n {vdd} 470.3n {vdd} 470.4n 0)
vwake wake 0 pwl(0 {vdd} 300.2n {vdd} 300.3n 0)
vstr str 0 0

xrep betap betan rop ron rop ron vgpre prep pren vocmr ibr ph1 ph2 rst int wake pd vdd 0 replica
xcomparator rop ron pren prep rst str pd decision vdd 0 strongarm

* Unit probes, apart from the replica: its R1 and R2 paths with their switches on a 0.30 V
* virtual ground, and one C_rep unit
vprobea proba 0 0.4
vprobeg probg 0 0.3
vprobe1 probp1 0 0
vprobe2 probp2 0 0
xprobe1r proba probn1 0 rppd w=0.5u l=21.72u b=0
xprobe1s probn1 probp1 probg 0 sg13_lv_nmos w=2.5u l=0.13u
xprobe2a proba probm1 0 rppd w=0.5u l=21.72u b=0
xprobe2b probm1 probm2 0 rppd w=0.5u l=21.72u b=0
xprobe2c probm2 probm3 0 rppd w=0.5u l=21.72u b=0
xprobe2d probm3 probn2 0 rppd w=0.5u l=21.72u b=0
xprobe2s probn2 probp2 probg 0 sg13_lv_nmos w=0.625u l=0.13u
xprobeunit proba probu 0 rppd w=0.5u l=21.72u b=0
vprobeu probu 0 0.3
vprobec probc 0 dc 0 ac 1
xprobecap probc 0 cap_cmim w=26.64u l=26.64u

.control
set wr_singlescale
set wr_vecnames
op
let supply = v(vdd)
set supply_volts = $&supply
let unit = 0.1 / abs(i(vprobeu))
set unit_ohms = $&unit
alter vprobe1 dc = $supply_volts
op
let pair = 0.1 / abs(i(vprobeg))
set r1_ohms = $&pair
alter vprobe1 dc = 0
alter vprobe2 dc = $supply_volts
op
let pair = 0.1 / abs(i(vprobeg))
set r2_ohms = $&pair
alter vprobe2 dc = 0
ac lin 1 5meg 5meg
let capacitance = 2 * mag(i(vprobec)) / (2 * pi * 5e6)
set c_farads = $&capacitance
echo "unit_ohms = $unit_ohms"
echo "r1_ohms = $r1_ohms"
echo "r2_ohms = $r2_ohms"
echo "c_farads = $c_farads"

save rop ron betap betan ph1 ph2
tran 20p 480n 0 50p
wrdata tracking.dat v(rop) v(ron) v(betap) v(betan) v(ph1) v(ph2)
rusage everything
.endc
.end
