# THD at the slow corner read from the next stage

The first sign-off runs read every sample from the next stage's capacitor 1.5 ns after its sampler opened. At the slow corner that gave -52.2 dBc of THD in the I channel and -52.0 dBc in the Q channel against the -55 dBc row, and a conversion gain of +0.44 dB. The error was spread over every bin of the record. It came from the testbench's next-stage transmission gate, not from the macro. Each capture added about 3.7 % of the held value through the gate's own charge injection, and slightly nonlinearly, so the capacitor carried the next stage's distortion on top of the macro's.

The dqs, mismatch and macro posts now read OUTP - OUTN at the macro's pins 1 ns before the next stage's nmos clock falls, with the next stage still connected as the load. Later reads are not clean: the pmos gate of the next stage turns off ahead of the nmos edge, and at the slow corner OUTP - OUTN already moves by about 3 mV in the last 0.3 ns before the edge. Read this way, with the phase generator's RTL in d_cosim, the dqs bench gives -85.1 and -82.0 dBc of THD at the slow corner (I channel, SEL 0 and 1), -87.4 and -88.2 dBc in the Q channel, and a gain of -0.008 dB (`signoff sim signoff/araqsel.toml dqs --corner slow`, schematic).
