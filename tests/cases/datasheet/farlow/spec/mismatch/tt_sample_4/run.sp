* datasheet case: a run deck that holds the drawn core
* mixer_core, extracted by Magic
.subckt mixer_core vdd vss bb_ip bb_in
.ends
xmix vdd 0 bb_ip bb_in mixer_core
.end
