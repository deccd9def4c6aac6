gm2 loop margin depends on what drives the followers
====================================================

The first ``loops`` deck fed inp,inn through plain 1 kohm resistors with no
capacitance. The differential loop of the diode-connected gm2 array then
crossed 0 dB at 224 MHz with 12.8 degrees of margin at code 0, against 82.9
degrees when ap,an were held by ideal sources. The loop gain flattened near
0 dB above 100 MHz, so the follower's output impedance, which rises with the
resistance at its gate, was closing a second path around the array.

The TIA in front of haber-lume is modelled as the RC channel, whose capacitor
holds the follower gates at high frequency. The deck now feeds the followers
through the channel at the code's nominal zero, and the margin is 80.4 degrees
at code 0 and 92.8 at code 7 (``loops`` in the whole ``signoff run``, tt,
schematic). A TIA with a resistive output
above a few hundred ohms at 100 MHz and more would need its own check against
this loop, so the input's source impedance belongs in the datasheet.
