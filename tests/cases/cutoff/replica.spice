* Behavioural stand-in for bf_cutoff, for the cut-off bench's tests and study only: an ideal
* comparator of T against a replica of the rectifier's junction at a small current.

* The replica is the rectifier's junction scaled down fifty times in area and perimeter, so its
* 0.8 nA is the density of 40 nA in a rectifier diode, which the cut-off study chose. The tail
* stands for the comparator's own draw.
.subckt bf_cutoff T VREC CUT VDD_HV VDD_LV VSS offset=0
Ireplica VDD_HV replica 0.8n
Xreplica replica VREC sky130_fd_pr__diode_pw2nd_05v5 area=2 perim=0.8
Itail VDD_HV VSS 1n
Bcut CUT VSS V = v(VDD_LV, VSS) / 2 * (1 + tanh((v(T, replica) - {offset}) / 5m))
.ends bf_cutoff
