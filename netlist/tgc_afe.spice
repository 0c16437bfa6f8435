.subckt tgc_afe vdd vss in out vc iref triml0 triml1 triml2 triml3 trimh0 trimh1 trimh2 trimh3
* Each loop wire of tgc_core is closed here by naming both of its ports as one net.
Xcore vdd vss in in out vc iref triml0 triml1 triml2 triml3 trimh0 trimh1 trimh2 trimh3
+ cm_avg cm_avg ca_in ca_in vfoot_n vfoot_n vfoot_p vfoot_p vrl vrl vlo vlo vhi vhi tgc_core
.ends tgc_afe
