Design notes
============

Each entry is a failure met while the design was built, with its cause and the fix that is now in the design.
Figures come from schematic simulation in ngspice on the ASAP7 BSIM-CMG models unless an entry says otherwise.

Bias
----

Reference transistor in triode
   The amplifier saturated and left a 20 mV error on the reference node, because the cascode bias sat too low
   for the reference transistor to stay in saturation. The cascode bias diode was lengthened and the mirrors
   were shortened.

Outputs moved with their port voltage
   The outputs moved by 1.6 % to 3.8 % over 0.2 V of port voltage, because the mirror outputs were not saturated
   at a 0.14 V to 0.18 V drain. The mirrors now run in weak inversion with more fins, under a tracking cascode
   bias, and move by under 0.7 % at the three corners.

Amplifier offset when hot
   The amplifier showed up to -5 mV of offset at 125 C, because its load diode did not match the mirror gate
   voltage. The load was resized.

Output mismatch
   Threshold mismatch gave 13.7 % sigma on each output. The outputs now have 32 fins each and the reference side
   128, which gives 11.0 % at the cost of a little more noise (2.06 to 2.20 pA per root hertz at 1 MHz).

Filter
------

Time step too small at the preset edge
   A transient stopped on a time step too small at the vc_preset edge, because the divider tap between the two
   transmission gates was a bare 0.15 fF node. The tap now carries 0.2 pF.
