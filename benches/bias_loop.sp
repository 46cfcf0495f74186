cowrie reference replica loop gain in the bias cell, broken at g
vsupply vdda 0 {vdd}
.include benches/sources.inc

* the bias cell gives vbp, a second replica carries the break
xbias vdda 0 vrefp vrefn vbp vbn vbc cowrie_bias
xreplica vdda 0 vrefp vrefn vbp drive sink vbc_test cowrie_bias_replica
vprobe sink drive dc 0 ac 0
iprobe 0 sink dc 0 ac 0

* comparator tail gates on both outputs
cbc vbc vdda 30f
cbc_test vbc_test vdda 30f

.control
option method=gear
op
let sink_v = v(sink)
echo "sink_v = $&sink_v"

alter @vprobe[acmag] = 1
ac dec 40 1k 1G
wrdata bias_loop_voltage.txt v(drive) v(sink)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 1k 1G
wrdata bias_loop_current.txt i(vprobe)
.endc
.end
