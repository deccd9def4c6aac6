Code map and long pattern
=========================

The code map and the long-pattern run use the Verilog-A model of the chain
(*Verilog-A model of the chain*), with its parameters taken at each corner from
block runs on the extracted gm_core and the other blocks as schematics. The
model followed the transistor chain's bandwidth to within 4.8% at codes 0 and 7
at every corner then. These runs are too long for CI. The figures below come
from commit e09f08a, except where a paragraph names another. The model has
since had its slicer's range and pole measured (0.16 to 0.49 mV and 80 to
102 MHz, where these runs had 2 mV and 150 MHz) and the bank's switch
resistance added, so these tables are a record of that model only. The map
at tt on commit a79cbee opens the same codes at every pole except code 3 at
1 MHz, which now counts 3 errors, with eyes up to 4 mV smaller at codes 1 to 4
(*Verilog-A model of the chain*).

Code map
--------

For each channel pole from 0.5 to 6 MHz and each code, the model receives the
PRBS7 pattern of ``ber`` (two periods and 16 bits, 100 mVpp, the second period
counted) through the RC channel. The model's devices are silent, so the map
is noiseless. A code is open when dout has no error. Each
table gives the eye height at op,on in mV at the sampling point of the count,
with the number of errors at dout in brackets where there are any. The model's
zero of each code, gm1/(2 pi Ca), heads each table.

Made by ``make code-map`` (``signoff sim signoff/haber_lume.toml code_map
--corner tt,ss_hot,ss_cold,ff_cold --at bitrate=100e6``) and ``make code-map
MAP_BITRATE=50e6 MAP_CORNERS=tt,ff_cold``. One corner of the map takes about
75 s on one thread.

100 Mb/s
~~~~~~~~

At 100 Mb/s the codes that are open at all four corners are:

.. list-table::
   :header-rows: 1

   * - Channel pole (MHz)
     - Open at every corner
     - Largest eye at the worst corner
   * - 0.5
     - none
     -
   * - 0.7
     - none
     -
   * - 1.0
     - 2
     - 3.2 mV (ff_cold)
   * - 1.4
     - 1, 2
     - 12.8 mV, code 2 (ff_cold)
   * - 2.0
     - 1, 2, 3
     - 25.4 mV, code 2 (ss_hot)
   * - 2.8
     - 0, 1, 2, 3
     - 37.8 mV, code 1 (ff_cold)
   * - 4.0
     - 0, 1, 2, 3
     - 49.7 mV, code 1 (ss_hot)
   * - 5.0
     - 0, 1, 2, 3
     - 55.1 mV, code 1 (ss_hot)
   * - 6.0
     - 0, 1, 2, 3
     - 65.6 mV, code 0 (ff_cold)

- No code receives 100 Mb/s through a channel pole of 0.7 MHz or below. The
  eightfold bandwidth there is near 6 MHz, and a 10 ns bit leaves too much of
  the previous bits in the signal. The specification asks for 100 Mb/s through
  the 5 MHz channel only.
- The transistor chain agrees at that point. ``signoff sim
  signoff/haber_lume.toml ber_slow --corner tt`` runs ``ber`` through the
  0.7 MHz channel with the code whose fitted zero lies nearest (code 7). It
  counted 20 errors in the 127 bits and a -19.7 mV eye at op,on (extracted
  core, 379 s of ngspice analysis time, on the tree of commit 71650c1 before
  the third wiring attempt changed the drawn core). The model counts the same
  20 errors with a -19.3 mV eye.
- The code nearest the channel pole is not always the best one. At 5 MHz the
  nearest code is 0 at every corner, but at ff_cold, where the code-0 zero
  lies at 6.2 MHz, code 1 opens the eye to 65.6 mV against 46.7 mV. A training
  preamble should therefore pick the code by its eye rather than by the
  nominal zero.
- Some cells have an open op,on eye of a few mV but one error at dout. The
  model's slicer was then a tanh with a 2 mV range and a 150 MHz pole, so a
  small eye at its input was narrowed further at dout.


tt:

::

    model zeros (MHz): 4.798 2.552 1.738 1.318 1.062 0.889 0.764 0.670
    pole MHz       code 0      code 1      code 2      code 3      code 4      code 5      code 6      code 7
         0.5    -7.5 (19)    -4.0 (5)    -2.9 (4)    -3.1 (6)    -5.5 (9)   -9.7 (14)  -13.7 (17)  -17.0 (19)
         0.7    -8.8 (15)    -3.0 (2)    -0.5 (1)    -1.0 (4)    -6.0 (7)   -8.5 (12)  -13.4 (16)  -19.3 (20)
           1    -7.4 (10)         1.6         5.6         3.5   -10.7 (6)  -18.5 (10)  -21.2 (13)  -22.9 (18)
         1.4     -3.5 (4)        10.3        16.2        12.1    -2.2 (2)  -20.9 (14)  -33.4 (17)  -42.5 (15)
           2          5.3        25.6        31.7        24.5        12.2    -4.5 (1)  -32.8 (13)  -48.6 (15)
         2.8         18.9        45.7        39.1        28.9        16.6         4.3    -6.1 (4)   -18.7 (8)
           4         43.8        56.3        47.3        34.8        19.9     6.1 (1)   -12.0 (1)   -29.7 (2)
           5         63.8        61.6        53.3        39.8        26.4     9.8 (1)    -5.1 (1)   -20.0 (1)
           6         69.9        65.6        54.4        45.9        30.9    18.3 (1)     2.1 (1)   -12.4 (1)

ss_hot:

::

    model zeros (MHz): 3.794 2.019 1.375 1.043 0.840 0.703 0.605 0.530
    pole MHz       code 0      code 1      code 2      code 3      code 4      code 5      code 6      code 7
         0.5    -5.9 (12)    -2.9 (4)    -2.6 (5)    -5.2 (9)   -9.7 (15)  -14.6 (18)  -18.3 (20)  -21.9 (22)
         0.7     -6.2 (8)    -1.0 (1)    -0.5 (2)    -6.3 (7)  -11.7 (14)  -15.9 (18)  -21.4 (21)  -26.3 (21)
           1     -3.9 (3)         4.5         4.7   -10.7 (6)  -20.0 (13)  -27.0 (16)  -27.1 (18)  -35.6 (22)
         1.4          2.0        14.0        13.5    -2.7 (1)  -21.7 (14)  -37.7 (16)  -38.2 (17)  -45.0 (18)
           2         12.3        31.5        25.4        11.0   -10.8 (3)  -41.9 (14)  -42.4 (16)  -63.5 (22)
         2.8         28.8        41.0        30.1        15.4     1.0 (1)   -11.3 (5)   -32.5 (9)  -49.6 (13)
           4         55.2        49.7        36.4        18.5     0.8 (1)   -20.9 (2)   -40.9 (5)   -54.0 (8)
           5         62.1        55.1        40.8        24.7     5.0 (1)   -12.3 (1)   -34.0 (2)   -55.6 (5)
           6         67.7        56.9        45.5        28.9    12.9 (1)    -5.8 (1)   -22.1 (1)   -38.9 (2)

ss_cold:

::

    model zeros (MHz): 3.892 2.073 1.413 1.072 0.863 0.723 0.621 0.545
    pole MHz       code 0      code 1      code 2      code 3      code 4      code 5      code 6      code 7
         0.5    -6.7 (13)    -3.5 (5)    -3.2 (6)    -5.9 (9)  -10.5 (15)  -15.8 (17)  -19.8 (20)  -23.7 (22)
         0.7    -7.2 (10)    -1.6 (2)    -0.8 (3)    -6.4 (7)  -11.3 (14)  -17.2 (17)  -22.9 (20)  -28.3 (21)
           1     -4.8 (3)         4.3         4.9   -11.2 (6)  -18.5 (12)  -28.3 (16)  -28.8 (18)  -37.9 (22)
         1.4      1.4 (1)        14.6        14.7    -2.5 (2)  -25.0 (14)  -40.3 (16)  -40.2 (17)  -47.7 (18)
           2         12.5        33.3        27.8        12.3   -11.1 (2)  -44.4 (15)  -44.8 (16)  -67.3 (21)
         2.8         30.2        45.0        33.3        17.5         2.2   -11.3 (5)   -33.9 (9)  -52.5 (13)
           4         60.1        54.6        40.2        21.0     2.1 (1)   -21.1 (2)   -42.5 (4)   -56.8 (8)
           5         68.0        60.6        45.2        27.8     6.7 (1)   -12.0 (1)   -35.0 (2)   -58.3 (5)
           6         74.2        62.6        50.2        32.5    15.2 (1)    -5.0 (1)   -22.5 (1)   -40.3 (2)

ff_cold:

::

    model zeros (MHz): 6.177 3.285 2.237 1.696 1.366 1.143 0.983 0.862
    pole MHz       code 0      code 1      code 2      code 3      code 4      code 5      code 6      code 7
         0.5    -9.5 (32)   -5.6 (11)    -3.8 (5)    -3.0 (5)    -3.4 (6)    -4.9 (9)   -8.9 (12)  -12.5 (15)
         0.7   -10.8 (22)    -5.2 (5)    -2.2 (2)    -0.7 (1)    -1.0 (4)    -4.1 (6)    -5.7 (8)  -10.3 (13)
           1   -10.8 (14)    -2.3 (2)         3.2         5.5         4.1    -5.0 (8)  -10.2 (11)  -23.0 (12)
         1.4     -8.4 (9)         5.0        12.8        16.4        13.3         3.4    -9.7 (9)  -25.0 (14)
           2     -2.8 (3)        17.6        30.0        31.5        25.8        16.9     3.9 (1)   -11.4 (3)
         2.8          8.2        37.8        44.9        38.8        30.6        21.0        10.8     1.8 (1)
           4         28.2        59.3        54.8        47.0        36.9        25.2    13.7 (1)     1.5 (1)
           5         46.7        65.6        60.5        52.8        42.0        31.9    18.7 (1)     6.1 (1)
           6         65.6        71.0        63.2        54.5        48.1        36.1        25.2    14.4 (1)

50 Mb/s
~~~~~~~

At 50 Mb/s the 0.7 MHz channel is open with codes 2 to 7 at tt and 3 to 7 at
ff_cold, and the 0.5 MHz channel with codes 3 to 7 at tt and 5 to 7 at
ff_cold. These eyes, like those through 1 and 1.4 MHz at 100 Mb/s, are small
against the chain's own noise at op,on, so such a channel loses bits on a
chip (the datasheet's *Operating modes*).

tt:

::

    model zeros (MHz): 4.798 2.552 1.738 1.318 1.062 0.889 0.764 0.670
    pole MHz       code 0      code 1      code 2      code 3      code 4      code 5      code 6      code 7
         0.5   -15.0 (25)   -7.9 (10)    -2.3 (2)         1.8         4.6         6.4         7.2         6.2
         0.7   -14.8 (19)    -4.1 (4)         4.6        10.5        14.6        17.4        18.9        16.2
           1   -12.8 (11)         4.1        16.6        25.7        32.5        33.3        30.3        26.5
         1.4     -7.8 (5)        17.2        35.8        47.4        44.9        41.0        36.4        31.1
           2          5.4        41.3        60.1        58.5        54.6        49.5        44.0        37.5
         2.8         25.5        69.1        70.4        66.8        61.6        56.4        51.9        45.8
           4         56.8        84.2        86.7        81.2        71.7        61.7        52.4        44.5
           5         78.8        84.3        88.1        92.6        87.8        74.7        62.2        51.1
           6         81.3        83.5        86.2        89.6        94.2        91.3        79.9        66.3

ff_cold:

::

    model zeros (MHz): 6.177 3.285 2.237 1.696 1.366 1.143 0.983 0.862
    pole MHz       code 0      code 1      code 2      code 3      code 4      code 5      code 6      code 7
         0.5   -17.6 (31)  -11.1 (15)    -6.0 (6)    -2.1 (2)     1.2 (1)         3.6         5.3         6.5
         0.7   -18.5 (25)    -9.1 (9)    -1.3 (2)         5.1         9.8        13.3        15.9        17.9
           1   -18.2 (16)    -4.0 (4)         8.4        17.6        24.9        30.6        34.6        33.1
         1.4   -15.4 (10)         6.5        23.7        37.7        48.2        46.8        44.0        40.6
           2     -5.9 (2)        25.7        51.5        61.2        60.0        57.1        53.3        49.1
         2.8         11.3        54.7        71.7        71.5        68.6        64.6        60.3        56.3
           4         37.3        82.0        87.7        88.6        83.6        76.2        68.2        60.4
           5         58.2        84.8        87.6        90.8        94.4        91.6        83.1        72.7
           6         77.5        84.6        86.5        88.7        91.5        94.9        96.6        91.6

Long pattern
------------

``make long-pattern`` runs the model with PRBS15 (x^15 + x^14 + 1, 32767 bits)
at ff_cold, the corner with the smallest op,on eye in ``ber``. The last 1000
bits of the period lead in, then one whole period is counted at 100 Mb/s. The
code is the one whose model zero lies nearest the channel pole. The run takes
about 4.5 minutes.

.. list-table::
   :header-rows: 1

   * - Channel pole
     - Code
     - Errors
     - Eye at op,on
     - Eye width at op,on
   * - 5 MHz
     - 0
     - 0 of 32767
     - 44.9 mV
     - 0.889 UI
   * - 0.7 MHz
     - 7
     - 3190 of 32767
     - -21.7 mV (closed)
     - 0

Through the 5 MHz channel the long pattern's runs of up to 15 equal bits cost
little. The eye is 44.9 mV against 46.7 mV for PRBS7 with the same code in
the code map, and no bit is lost. The 0.7 MHz channel fails at 100 Mb/s as
in the code map.

The transistor chain with code 1
--------------------------------

``ber`` takes the code whose zero lies nearest the channel pole, which is
code 0 at every corner. ``signoff sim signoff/haber_lume.toml ber_code1
--corner ff_cold,ff_hot`` runs the same bench with code 1 forced, on the
netlists of commit 0726419 with gm_core extracted and the other blocks as
schematics. Code 0 is
from the CI signoff run on commit 0726419, the same netlists. Both receive
the counted PRBS7 period at 100 Mb/s through the 5 MHz channel without error.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Zero (MHz)
     - Eye at op,on (mV)
     - Eye width at op,on (UI)
     - Q
   * - ff_cold
     - 0
     - 6.29
     - 45.6
     - 0.920
     - 14.5
   * - ff_cold
     - 1
     - 3.31
     - 62.6
     - 0.863
     - 21.9
   * - ff_hot
     - 0
     - 5.88
     - 44.4
     - 0.936
     - 11.9
   * - ff_hot
     - 1
     - 3.08
     - 55.0
     - 0.843
     - 16.2

Code 1 opens the eye a third higher at the fast corners, as the model's code
map says, at the cost of about 0.06 to 0.09 UI of width. The training that
picks the code by its measured eye is part of the controller, which is not
built yet.
