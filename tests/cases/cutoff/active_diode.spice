* Behavioural stand-in for an active diode on T, for the cut-off study only: a pass switch from
* T to VREC that closes once T passes VREC by turn_on and opens when it falls under turn_off,
* and CUT high while it is closed.
.subckt bf_cutoff T VREC CUT VDD_HV VDD_LV VSS turn_on=0.3 turn_off=0 ron=100k
Spass T VREC T VREC pass
Scut VDD_LV CUT T VREC sense
Rcut CUT VSS 1e12
Itail VDD_HV VSS 1n
.model pass sw vt={(turn_on + turn_off) / 2} vh={(turn_on - turn_off) / 2} ron={ron} roff=1e13
.model sense sw vt={(turn_on + turn_off) / 2} vh={(turn_on - turn_off) / 2} ron=1k roff=1e15
.ends bf_cutoff
