* Behavioural stand-in for bf_cutoff, for the cut-off bench's tests only: an ideal comparator of
* T against VREC plus a fixed threshold.
.subckt bf_cutoff T VREC CUT VDD_HV VDD_LV VSS threshold=0
Itail VDD_HV VSS 1n
Bcut CUT VSS V = v(VDD_LV, VSS) / 2 * (1 + tanh((v(T, VREC) - {threshold}) / 5m))
.ends bf_cutoff
