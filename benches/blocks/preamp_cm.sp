Preamp output common mode, currents and the resistor-only comparison
.include spice/preamp.spice

* Supplies
vdd vdd 0 {vdd}

* Inputs at 0.125 V through the terminated pad's 25 ohm
vinput_p source_p 0 dc 0.125 ac 0.5
vinput_n source_n 0 dc 0.125 ac 0.5 180
rsource_p source_p inp 25
rsource_n source_n inn 25

* Trim code 64
vtrim6 trim6 0 {vdd}
vtrim5 trim5 0 0
vtrim4 trim4 0 0
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

xpreamp inp inn trim6 trim5 trim4 trim3 trim2 trim1 trim0 outp outn vdd 0 preamp
cload_p outp 0 20f
cload_n outn 0 20f

.control
set num_threads=1

echo "preamp_cm: design as drawn"
op
let output_cm = (v(outp) + v(outn))/2
let supply_ma = -1000*i(vdd)
let tail_ma = 1000*abs(@m.xpreamp.xtail.msky130_fd_pr__pfet_01v8[id])
let sink_ma = 1000*abs(@m.xpreamp.xsink_p.msky130_fd_pr__nfet_01v8[id])
let load_ma = tail_ma/2 - sink_ma
let tail_node = v(xpreamp.tail)
let pair_vsd = v(xpreamp.tail) - v(outp)
let tail_vsd = v(vdd) - v(xpreamp.tail)
let pair_gm_over_id = @m.xpreamp.xpair_n.msky130_fd_pr__pfet_01v8[gm]/@m.xpreamp.xpair_n.msky130_fd_pr__pfet_01v8[id]
let pair_density = 1e6*abs(@m.xpreamp.xpair_n.msky130_fd_pr__pfet_01v8[id])/79.2
let replica_density = 1e6*abs(@m.xpreamp.xreplica.msky130_fd_pr__pfet_01v8[id])/4.4
let overdrive_shift = v(vdd) - v(xpreamp.shifted)
let cm_target = v(xpreamp.cm_target)
echo "output_cm = $&output_cm"
echo "supply_ma = $&supply_ma"
echo "tail_ma = $&tail_ma"
echo "sink_ma = $&sink_ma"
echo "load_ma = $&load_ma"
echo "tail_node = $&tail_node"
echo "pair_vsd = $&pair_vsd"
echo "tail_vsd = $&tail_vsd"
echo "pair_gm_over_id = $&pair_gm_over_id"
echo "pair_ua_per_um = $&pair_density"
echo "replica_ua_per_um = $&replica_density"
echo "overdrive_shift = $&overdrive_shift"
echo "cm_target = $&cm_target"

ac dec 20 1meg 10g
let response = vm(outp, outn)
let gain = response[0]
echo "gain = $&gain"

* Resistor-only comparison
* Turn the sinks off and scale both loads by 1/6.1, which is the load that would put the output at 0.38 V at ss
* with the whole pair current in it. The kit resistor keeps its res corner because head and body scale together.
echo "preamp_cm: sinks off, loads sized for 0.37 V at ss"
alter m.xpreamp.xsink_p.msky130_fd_pr__nfet_01v8 m = 1e-9
alter m.xpreamp.xsink_n.msky130_fd_pr__nfet_01v8 m = 1e-9
alter r.xpreamp.xload_p.rbody m = 6.1
alter r.xpreamp.xload_p.rhead m = 6.1
alter r.xpreamp.xload_n.rbody m = 6.1
alter r.xpreamp.xload_n.rhead m = 6.1
op
let resistive_output_cm = (v(outp) + v(outn))/2
let resistive_tail_ma = 1000*abs(@m.xpreamp.xtail.msky130_fd_pr__pfet_01v8[id])
echo "resistive_output_cm = $&resistive_output_cm"
echo "resistive_tail_ma = $&resistive_tail_ma"
ac dec 20 1meg 10g
let resistive_response = vm(outp, outn)
let resistive_gain = resistive_response[0]
echo "resistive_gain = $&resistive_gain"
.endc
.end
