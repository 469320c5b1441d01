# Core testbench: first Q sample after a full-scale one

With its three frames back to back, the core testbench read the gain of bank A from the Q pins with the positive sign (gain_c_plus) as 0.99872 at the typical corner, against 0.99920 to 0.99923 for the other seven paths. That single gain set the image rejection to 81.2 dB. It is taken in the first sample of the Q frame, and the Q-channel sample before it (sample 3 of the I frame, bank B) was at full scale.

The Q channel carries about 0.05 % of its previous sample into the next one, in OTA Q's own polarity. The idle slots show it directly (idle_slot_pct, 0.046 % to 0.059 % over the three corners). The I channel is auto-zeroed every period and shows no such term.

An idle period now separates the frames, so no sample that gives a gain or an offset follows a full-scale Q-channel sample. All eight gains then agree within 3e-5 at every corner.
