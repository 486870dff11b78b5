* bf_cutoff: cut-off comparator of one transducer terminal, 5 V devices, bias made inside
.subckt bf_cutoff T VREC CUT VDD_HV VDD_LV VSS

* bias
XMP1 PG PG VDD_HV VDD_HV sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20
XMP2 NG PG VDD_HV VDD_HV sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20
XMN1 NG NG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1.5
XMN2 PG NG RS VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1.5
XR1 RS VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=15000

* start-up
XMS1 PG PG S1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4
XMS2 S1 S1 S2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4
XMS3 S2 S2 S3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4
XMS4 S3 S3 S4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4
XMS5 S4 S4 S5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4
XMS6 S5 S5 NG VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4

* replica
* A 5 x 5 um junction keeps nearly the rectifier's share of sidewall current, which follows another
* temperature law than the area's. A 10 x 10 um one would sit at 0.1 V when hot, where ngspice-45
* steps the kit diode's junction charge and stops the run. The bench sets rs_int = 0 on it, so the
* instance must not.
XMP3 RC PG VDD_HV VDD_HV sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20
XMP3C RB PG RC VDD_HV sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5
XMNB RB RB RR RR sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
XDR RR VREC sky130_fd_pr__diode_pw2nd_05v5 area=25 perim=20

* reference hold
* The replica node is 50 Mohm or so, and the wide RR-side input device couples it to CS at every
* swing of T. The MiM capacitor to VREC holds RR there, which also kept ngspice from stopping at the
* bench's flip.
XCR RR VREC sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* comparator
* The pair is at l = 1.5 um because the longer 5 V NMOS bins lose their subthreshold slope when
* hot, and the 9:1 width ratio must give an offset proportional to temperature like the junction.
XMN5 CS NG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=1.5
XMN3 D1 T CS CS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1.5
XMN4 X2 RR CS CS sky130_fd_pr__nfet_g5v0d10v5 w=90 l=1.5
XMN4C D2 RB X2 CS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
XMP4 D1 D1 VDD_HV VDD_HV sky130_fd_pr__pfet_g5v0d10v5 w=4 l=16
XMP5 D2 D1 VDD_HV VDD_HV sky130_fd_pr__pfet_g5v0d10v5 w=4 l=16

* tail clamp
* MNK keeps the tail fed while T sits below VREC and the mirror has starved D2; without it CS falls
* to VSS and drags RR with it.
XMNK VDD_HV RR CS CS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1.5

* second stage
XMP6 O2 D2 VDD_HV VDD_HV sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
XMN6 O2 NG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1.5

* output
* O2 moves slowly at the second stage's sub-nanoampere current, so the inverter's channels are
* long to hold its crossover current from VDD_LV down.
XMN7 CUT O2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4
XMP7 CUT O2 VDD_LV VDD_LV sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4
.ends bf_cutoff
