* model bench, noise deck: one c_stage at its switching threshold, keeper loop opened, output noise at Q
* Bias, loads and the bench's ideal parts: doc/benches/model.md. c_stage_nk is c_stage with its keeper's
* gates on a port of their own (KG), written by measure/model.tcl from the netlist under test.
.include $ROOT/benches/wires.sp
.include c_stage_nk.spice

vdd vdd 0 {vdd}
* keeper gates held at mid-rail, the level Q has at the bias point: the keeper loop is open at DC
* and at every frequency, and the keeper's two devices still make their noise
vkg kg 0 {vdd/2}
* the stage's inputs F and RB together, from one source through 50 ohm; the control block
* bisects its DC level (30 steps) until Q sits at vdd/2, the stage's switching threshold
vin vin_s 0 dc {vdd/2} ac 1
rin vin_s inp 50
xd inp inp 0 0 0 q qb vdd 0 kg c_stage_nk
* loads as in the ring: the next stage's F (about to follow a rising Q) and the flop's D on Q,
* the previous stage's RB on QB (its F is this stage's F), the drawn wires between stages (benches/wires.sp)
xlq q vdd 0 0 0 lq lqb vdd 0 c_stage
xff q 0 ffq ffqb vdd 0 tg_dff
xlb inp qb 0 0 0 lb lbb vdd 0 c_stage
cwq q 0 {cwire_p}
cwqb qb 0 {cwire_qb}

.option sparse
.control
set num_threads=1
op
let sup = v(vdd)
set vsup = "$&sup"
set lo = 0
set hi = "$&sup"
set k = 0
while $k < 30
  let mid = ($lo + $hi) / 2
  set vmid = "$&mid"
  alter vin dc = $vmid
  op
  if v(q) > $vsup / 2
    set hi = "$vmid"
  else
    set lo = "$vmid"
  end
  let kk = $k + 1
  set k = "$&kk"
  destroy all
end
let mid = ($lo + $hi) / 2
set vmid = "$&mid"
alter vin dc = $vmid
op
print v(inp)
print v(q)
print v(qb)
* one summary point a frequency: each device's generators (thermal and 1/f apart) are kept
noise v(q) vin dec 20 1e3 1e12 1
setplot noise1
set filetype=ascii
write model_noise.raw
.endc
.end
