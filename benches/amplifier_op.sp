amplifier_pair operating point of half a at its trip point
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/amplifier_pair.spice
.param vdd=1.2

xdut in_a out_a in_b out_b vdd vss amplifier_pair
vsupply vdd 0 {vdd}
vground vss 0 0
vin_a in_a 0 0.6
vin_b in_b 0 0.6

* The deck names the shared header's node and the top inner node of each stacked load. Tie each through
* 1 Tohm to -1 V, so that a node the cell lacks sits at -1 V, where no node of the cell can be, and the
* operating point shows which devices the cell has.
vabsent absent 0 -1
rabsent_hdr xdut.hdr absent 1T
rabsent_ln1_a xdut.ln1_a absent 1T
rabsent_lp1_a xdut.lp1_a absent 1T

.control
set noaskquit

* find the trip point of each half alone, roughly
foreach half a b
  dc vin_$half 0 1.4 5m
  meas dc trip when v(out_$half)=v(in_$half)
  set trip_$half = $&trip
end

* Sweep each half again with the other held at its own trip point, until neither trip moves by more
* than 2 uV. A header shared by the halves couples the two trips.
set trips = ( $trip_a $trip_b )
set rounds = 0
set moved = 1
while $moved > 2u
  let next = $rounds + 1
  set rounds = $&next
  if $rounds > 10
    echo error: the trip points of the halves do not settle
    quit 1
  end

  * sweep 25 mV either side of the last trip, with the other half at its latest one
  alter vin_b dc = $trips[2]
  let start = $trips[1] - 25m
  let stop = $trips[1] + 25m
  dc vin_a $&start $&stop 0.25m
  meas dc trip when v(out_a)=v(in_a)
  let change = abs(trip - $trips[1])
  set moved = $&change
  set trips = ( $&trip $trips[2] )

  alter vin_a dc = $trips[1]
  let start = $trips[2] - 25m
  let stop = $trips[2] + 25m
  dc vin_b $&start $&stop 0.25m
  meas dc trip when v(out_b)=v(in_b)
  let change = abs(trip - $trips[2])
  if change > $moved
    set moved = $&change
  end
  set trips = ( $trips[1] $&trip )
end
alter vin_a dc = $trips[1]
alter vin_b dc = $trips[2]

* print the small-signal parameters of the amplifier devices of half a
op
let gm_n = @m.xdut.xa_n.msky130_fd_pr__nfet_01v8_lvt[gm]
let gds_n = @m.xdut.xa_n.msky130_fd_pr__nfet_01v8_lvt[gds]
let gmbs_n = @m.xdut.xa_n.msky130_fd_pr__nfet_01v8_lvt[gmbs]
let gm_p = @m.xdut.xa_p.msky130_fd_pr__pfet_01v8_lvt[gm]
let gds_p = @m.xdut.xa_p.msky130_fd_pr__pfet_01v8_lvt[gds]
let gmbs_p = @m.xdut.xa_p.msky130_fd_pr__pfet_01v8_lvt[gmbs]
print gm_n gds_n gmbs_n gm_p gds_p gmbs_p

* Print those of the loads. A stacked load is read at its top device, which sits on the load node.
if v(xdut.ln1_a) gt -0.5
  let gm_ln = @m.xdut.xa_ln1.msky130_fd_pr__nfet_01v8_lvt[gm]
  let gds_ln = @m.xdut.xa_ln1.msky130_fd_pr__nfet_01v8_lvt[gds]
  let gmbs_ln = @m.xdut.xa_ln1.msky130_fd_pr__nfet_01v8_lvt[gmbs]
else
  let gm_ln = @m.xdut.xa_ln.msky130_fd_pr__nfet_01v8_lvt[gm]
  let gds_ln = @m.xdut.xa_ln.msky130_fd_pr__nfet_01v8_lvt[gds]
  let gmbs_ln = @m.xdut.xa_ln.msky130_fd_pr__nfet_01v8_lvt[gmbs]
end
if v(xdut.lp1_a) gt -0.5
  let gm_lp = @m.xdut.xa_lp1.msky130_fd_pr__pfet_01v8_lvt[gm]
  let gds_lp = @m.xdut.xa_lp1.msky130_fd_pr__pfet_01v8_lvt[gds]
  let gmbs_lp = @m.xdut.xa_lp1.msky130_fd_pr__pfet_01v8_lvt[gmbs]
else
  let gm_lp = @m.xdut.xa_lp.msky130_fd_pr__pfet_01v8_lvt[gm]
  let gds_lp = @m.xdut.xa_lp.msky130_fd_pr__pfet_01v8_lvt[gds]
  let gmbs_lp = @m.xdut.xa_lp.msky130_fd_pr__pfet_01v8_lvt[gmbs]
end
print gm_ln gds_ln gmbs_ln gm_lp gds_lp gmbs_lp

* Print those of the header. A shared header carries the current of both halves, so its figures are named
* after its node (gm_hdr) to keep them apart from those of a header in each half (gm_h).
if v(xdut.hdr) gt -0.5
  let gm_hdr = @m.xdut.xh.msky130_fd_pr__pfet_01v8_lvt[gm]
  let gds_hdr = @m.xdut.xh.msky130_fd_pr__pfet_01v8_lvt[gds]
  let gmbs_hdr = @m.xdut.xh.msky130_fd_pr__pfet_01v8_lvt[gmbs]
  print gm_hdr gds_hdr gmbs_hdr
else
  let gm_h = @m.xdut.xa_h.msky130_fd_pr__pfet_01v8_lvt[gm]
  let gds_h = @m.xdut.xa_h.msky130_fd_pr__pfet_01v8_lvt[gds]
  let gmbs_h = @m.xdut.xa_h.msky130_fd_pr__pfet_01v8_lvt[gmbs]
  print gm_h gds_h gmbs_h
end

* print the gate-to-drain transcapacitance and overlap of the amplifier devices, which set in-to-out coupling
let cdg_n = @m.xdut.xa_n.msky130_fd_pr__nfet_01v8_lvt[cdg]
let cgdo_n = @m.xdut.xa_n.msky130_fd_pr__nfet_01v8_lvt[cgdo]
let cdg_p = @m.xdut.xa_p.msky130_fd_pr__pfet_01v8_lvt[cdg]
let cgdo_p = @m.xdut.xa_p.msky130_fd_pr__pfet_01v8_lvt[cgdo]
print cdg_n cgdo_n cdg_p cgdo_p
.endc
.end
