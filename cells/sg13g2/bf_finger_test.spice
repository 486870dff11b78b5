* bf_finger_test: the capacitor study's metal-finger test cell. The fingers are wiring of the
* MIM's two plates, so the only device is the MIM of bf_finger_test.py.
.subckt bf_finger_test TOP BOT
XC1 TOP BOT cap_cmim w=4u l=4u
.ends bf_finger_test
