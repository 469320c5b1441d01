# Bias supply sensitivity

In the first araqsel_bias the drain of the wide NMOS in the PTAT core followed the PMOS gate, and so the supply. Its drain-induced threshold shift moved the 70 mV across R1, and with l=4 PMOS mirrors and an uncascoded trim bank IBIAS changed by 6% between 1.62 and 1.98 V.

Both core NMOS devices and the trim bank now sit below lvt cascodes, and each cascode gate comes from a diode stacked on its own reference. The core, CTAT and summing PMOS devices are l=16. The supply term is now -0.8% to +0.6% of IBIAS at every corner.
