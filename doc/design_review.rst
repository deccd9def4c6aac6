Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who saw only
the requirements and the plan and worked failing cases through it by hand. A
second reading of the plan later added two cases on the benches, and a review
of the first landed chain added three more (12 to 14). Reviews of the drawn
core and of the plan for the modes beyond the specification added 15 to 28,
and the review of the closed loops, with its readings of the cost plan and of
the supply rejection under trim, added 37 to 44. Findings 29 to 36 concern the
second channel and the input range and join the table with that work.
The table keeps those that concern the chain, its calibrated mode and the
controller as they stand. Parts that wait for the loops closed through the
controller are marked open. The table
keeps every finding, what the design does about it and which test or run in
this project shows it. "Open" means that a run is not built yet or its row is
not met yet. A row that is not met stands in ``signoff/pending`` with its
reason.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - gm1 and gm2 wired in the same sense give a right-half-plane zero with
       the same magnitude response, so every magnitude row passes on a broken
       chain.
     - serious
     - gm2 units wired inp = outp = eqp, gm1 crossed. ``eq_ac`` fits the
       complex lead response and prints no figure for a negative DC gain or a
       right-half-plane zero. It prints ``lead_dc_gain`` beside each figure.
     - pytest ``test_right_half_plane_zero_fails`` and
       ``test_same_magnitude_different_sign_told_apart``; planted fault
       ``gm1_uncrossed`` (``tests/faults/gm1_uncrossed.patch``) must fail
       ``eq_bandwidth``. Done.
   * - 2
     - op,on left to I R rises to 0.63 to 0.70 V at ss_hot and starves the
       post_amp pair and the slicer tail.
     - serious
     - post_amp has its own output CMFB to a reference made from its bias
       current through rppd and a weak-inversion diode, which holds op,on at
       0.26 to 0.37 V over the corners (lowered for finding 27). The slicer bench drives the slicer
       through post_amp at each corner, and ``headroom`` prints op,on against
       the slicer preamp's input range.
     - ``headroom`` and ``slicer`` at every corner in ``signoff run``; ``ber``
       at ss_hot. Done.
   * - 3
     - The follower's Rout adds Rout gm2 Ca to the Gm-C lead's time constant, which
       costs code 0 about a tenth of its ratio at 350 ohm.
     - serious
     - 80 um followers at 600 uA a side, 1/(gm + gmb) near 110 ohm at tt.
     - ``eq_ac`` prints ``follower_rout_ohm`` at every code and corner (121 ohm
       at tt, 156 ohm at ss_cold); ``make follower-sweep`` repeats code 0 with
       the follower current doubled, recorded in ``doc/trade.rst``. Done.
   * - 4
     - A post_amp pair sized for its offset share loads eqp,eqn with about
       0.44 pF, and code 0 falls under 8x.
     - serious
     - post_amp cascodes keep its Miller gain near 2, and cross-coupled
       neutralization caps take the rest. Cp and offset are sized as one trade.
     - ``eq_ac`` code 0 and ``offset`` at tt on the same netlist, three sizings
       side by side in ``doc/trade.rst``. Both rows are met: code 0 at 8.73x
       at ff_cold, offset sigma 16.5 mV on the schematic. On the drawn core
       code 0 reads 9.02x at ff_cold and the offset sigma 13.0 mV. Done.
   * - 5
     - A model that takes only the unit's gm, ro and Cout misses most of Cp and
       is 22 to 31% off.
     - serious
     - The ``model`` bench measures Cp in place as Im(Y)/w at eqp,eqn less Ca,
       with the bank at the code, post_amp and slicer attached and ap,an at AC
       ground, at the chain's -3 dB frequency of that code.
     - ``model`` at every corner, codes 0 and 7, prints ``cp_ff_code0`` and
       ``cp_ff_code7`` beside ``bw_error_pct`` (row model_agreement). It also
       reruns the model with the units' Cout alone
       (``cout_only_error_pct_code0``), which reads 15.1% at ff_cold code 0
       against 0.6% with the measured Cp (*Verilog-A model of the chain*). Done.
   * - 6
     - Start-up timed against its own final value passes a bias stuck at zero.
     - serious
     - The reference comes from a separate operating point of a core built
       without ``bias_start``. A node that never enters its band prints no
       figure.
     - Planted fault ``dead_startup`` must fail ``bias_startup``; ``startup``
       at every corner, both ramps. Done.
   * - 7
     - On a fast ramp at ss_cold, eqp,eqn can rise toward vdd before the CMFB
       has gain and stay latched.
     - serious
     - The CMFB drives the unit sinks from the reference side of its PMOS
       sense pair, so eqp,eqn high turns the sinks harder on.
     - ``startup`` times the bias current and the eqp,eqn and op,on common
       modes at every corner and both ramps. ``signoff sim
       signoff/haber_lume.toml ber_ramp --corner ss_cold`` runs the whole chain
       from a 1 us ramp, outside CI: at ss_cold it received the counted PRBS7
       period with no error and a 67 mV eye at op,on, as from its operating
       point (926 s of ngspice analysis time, schematic). Done.
   * - 8
     - The RC product alone moves the zero +23.5% at ff_cold, which leaves
       little of the 30% for gm tracking.
     - minor
     - Unit gm centred low at tt (48.3 uS), tail and sinks biased from the
       same constant-gm core.
     - ``zero_accuracy`` at every corner, all codes. Done.
   * - 9
     - The follower gain of 0.83 to 0.9 divides every later offset, so the
       offset table is optimistic.
     - minor
     - The offset bench prints the measured follower gain beside offset_mv,
       and the trade uses it.
     - ``offset`` at tt prints ``follower_gain``. Done.
   * - 10
     - ``zero_accuracy`` and the model row are one-sided. A 2.8 pF step built
       in place of 1.4 pF puts code 1's zero 34% low, which a signed error
       passes.
     - serious
     - ``zero_error_pct`` and ``bw_error_pct`` are magnitudes, and the model's
       Cp is Im(Y)/w less Ca.
     - pytest ``test_zero_error_is_a_magnitude`` (a zero 32% low must read
       over 30) and ``test_model_too_low_reads_as_its_magnitude`` (a model
       20% low reads 20%, not -20%), with
       ``test_worst_code_in_either_order`` for the worse of codes 0 and 7.
       Done.
   * - 11
     - A slicer bench that toggles between -10 and +10 mV meets 2 ns while the
       real step from the post_amp's full level takes twice as long.
     - serious
     - ``slicer`` drives the slicer through post_amp from -33 mV to +10 mV and
       from +33 mV to -10 mV, and prints both delays.
     - ``slicer`` at every corner. At ss_hot the real step reads 1.75 ns and
       a +/-10 mV toggle 1.87 ns, so this slicer's preamp is fast enough that
       the case does not lengthen its delay, and the bench keeps the real
       step. Done.
   * - 12
     - The gain stage output ``out`` swings only 0.22 to 0.80 V at tt and 0.17
       to 0.76 V at ff_cold at 10 mV overdrive, so the inverter's PMOS stays
       on. At ff_cold dout sits at 51 mV when low, falls 2.5 times slower
       than it rises (1.59 against 0.64 ns) and is 0.71 UI wide in the chain.
     - serious
     - Gain stage with diode loads and a cross-coupled pair at 0.7 of their
       width, then a push-pull mirror stage that takes ``out`` to either
       rail. ``out`` now reads 0.08 to 0.15 V and 1.00 to 1.25 V at 10 mV
       overdrive, and the delays are within a factor of 1.2 of each other
       at every corner (note *Slicer output stage short of the rails*).
     - ``slicer`` at every corner prints ``out_high_v``, ``out_low_v``,
       ``dout_high_v``, ``dout_low_v``, both ``delay_ns`` and
       ``delay_ratio``. ``ber`` at every corner prints ``dout_width_ui``
       (0.898 to 0.970 UI at 100 Mb/s, 0.803 UI at 200 Mb/s at tt). Done.
   * - 13
     - The offset sigma meets 18 mV, but one bit is only +/-50 mV at the input
       and the op,on eye closes for an input offset near 39 mV at tt and 29 mV
       at ff_cold, so a few percent of dies would not receive.
     - serious
     - No limit moves. The share of dies is measured and recorded, as the
       figure that offset cancellation will be judged against.
     - ``make yield``: ``ber`` under 20 fixed-seed mismatch samples at tt and
       ff_cold with each sample's offset, and the largest static input offset
       received without error. Results in ``doc/yield.rst``: 1 of 20
       samples fails at each corner (seed 14, offset -44 and -42 mV), the
       nominal chain receives +/-30 mV at tt and +/-25 mV at ff_cold, and the
       13.0 mV sigma puts 2.1% and 5.5% of dies beyond those margins.
       The calibrated mode is the fix. On the present design ``make yield``
       runs ``ber`` again after the calibration search on the same 20 seeds:
       no sample at either corner loses a bit after calibration, where seed
       14 lost 32 bits untrimmed at ff_cold.
   * - 14
     - ``loops`` and the reference of ``startup`` rebuild gm_core from its
       subcircuits, so once the core is drawn they would still simulate its
       schematic while the run names the block as extracted.
     - serious
     - Both benches print the netlist they use. The drawn core's own loops are
       shown closed on the extracted netlist by ``steps``: a differential step
       through the channel at the code's zero and a common-mode current step
       at eqp,eqn, codes 0 and 7.
     - ``steps`` at every corner in ``signoff run``, rows ``lead_step`` and
       ``cm_step`` (overshoot at most 10%, the closed-loop face of a 58 degree
       margin), with the settling times printed.
   * - 15
     - The tenfold stretch row is missed at 9.02x (ff_cold, code 0) and is
       listed nowhere.
     - serious
     - A project row ``tenfold_stretch`` in ``signoff/pending`` with the best
       figure and the analysis of the Cp and offset trade: under the
       untrimmed 18 mV offset row, three sizings top out near 9.0x at ff_cold,
       and the one that reached 9.46x read 26 mV of offset.
     - ``eq_ac`` at every corner prints the stretch row ``eq_bandwidth_10x``;
       the trade is in ``doc/trade.rst``. With the post_amp of finding 27 the
       best figure is 9.11x at ff_cold. Open, out of reach.
   * - 16
     - With the 5 MHz channel at ff_cold the nearest zero (code 0) gives a
       46.8 mV eye at op,on and code 1 gives 64.4 mV.
     - serious
     - The trained mode picks the code by its measured eye. The controller
       measures every code's eye in trim steps on the preamble and keeps the
       widest. Without training, the code pins follow code_in, and the
       datasheet's code selection section says which code to use.
     - ``make code-map`` (model, every corner and channel), and the bench
       ``ber_code1`` (the whole chain with code 1 forced) at ff_cold and
       ff_hot, outside CI: 62.6 and 55.0 mV against 45.6 and 44.4 mV with
       code 0, recorded in ``doc/code_map.rst``. ``ctrl_tb``'s case
       ``widest_code`` gives the code with the widest stand-in eye.
       ``training`` on the model chooses code 1 at ff_cold and ff_hot and
       code 0 at the other corners through the 5 MHz channel, each the
       widest of its code-map row (``doc/training.rst``).
   * - 17
     - A trim range sized for calibration alone (+/-60 mV) leaves training's
       eye search nothing on one side for a die calibrated near full scale,
       and an unsaturated sum could wrap to a small code.
     - serious
     - trim_dac's full scale is at least +/-110 mV at every corner (60 mV
       for calibration plus the +/-48 mV window of training). It is sign and
       magnitude, so a code cannot wrap, and it saturates at +/-127. The
       controller's trial trims saturate at +/-127 and stay inside +/-45
       steps of the calibrated trim, and an edge found at either limit
       raises ``clamped``.
     - ``trim`` prints ``range_mv`` at every corner (row ``trim_range``, at
       least 110 mV): 122.0 mV at ff_cold to 150.7 mV at ss_cold. The full
       scale is op,on's shift over the small-signal gain, because gm1 limits
       the Gm-C lead's output before the trip point reaches the end codes (note
       *The trip point leaves the input range near the trim's end codes*).
       ``ctrl_tb`` (row ``ctrl_bench``): the dies at +60 and -60 mV train to
       code 1 with trims 52 and -61 against eye centres of 52.1 and -60.1, ``eye_beyond_window``
       and ``edge_past_dac_end`` end clamped, and a watcher finds no trial
       outside the window. ``training`` (the controller on the model
       through d_cosim, with the -35 to -37 mV offset of the worst die of
       ``make yield`` at each corner) ends at every corner with trims of 29
       to 35, no edge clamped and no error after training
       (``doc/training.rst``).
   * - 18
     - A trim unit current copied from the constant-gm bias follows I/gm of
       the post_amp pair, x1.3 from 27 to 105 C, while a threshold offset
       barely moves, so a die calibrated at 27 C is over-corrected by 11 to
       18 mV at 105 C.
     - serious
     - The unit current is V_GS/R: a bias copy sets the V_GS of an NMOS
       diode, and a local loop forces it across an rppd of the loads' type.
       The copy's rise with temperature and the threshold's fall leave the
       step within a few percent.
     - Row ``trim_tempco`` (at most 10%, from -40 to 105 C at tt): 3.87%.
       ``make yield`` calibrates 20 seeds at 27 C and reads the residual at
       -40 and 105 C with the same trim (``doc/yield.rst``).
   * - 19
     - Each search decision is one sample of a noisy slicer. The input noise
       (2.3 mV rms at tt) is about two steps, so the silicon residual is
       about one noise sigma, while a noiseless simulation shows only the
       quantization and passes a 1 mV row.
     - serious
     - Each decision is the majority of 16 dout samples. ``trim`` prints the
       quantization residual of the search and, beside it, the input noise
       with cal high from its own ``.noise`` run and what a 16-sample vote
       leaves of it, both marked as estimates. The controller follows the
       search with a fine step of 64 samples at the result and at each
       neighbour (note *The controller's search left the trim a step and a
       half off*).
     - Row ``cal_residual`` (sigma of 30 samples at tt, at most 1 mV):
       0.62 mV, quantization only. ``trim`` prints ``cal_noise_mv`` 1.91 to
       2.64 mV and ``vote_noise_mv`` 0.60 to 0.83 mV over the corners
       (estimates). ``ctrl_tb``: with two steps of seeded noise on every
       sample the cases ``calibration_positive`` and ``calibration_negative``
       end 0.4 and 0.3 steps from the offset (1.4 steps before the fine
       step). ``cal_loop`` (the controller on the transistor chain through
       d_cosim, seeded noise at the follower's gate sized from its own
       ``.noise`` run, seed 14): residual 0.03 to 0.47 mV, at most 0.43 steps,
       at the five corners (``doc/cal_loop.rst``).
   * - 20
     - A fixed noise budget set against the ff_cold eye gives Q = 6.4 at the
       hot crossing, and nothing measured the noise.
     - serious
     - ``ber`` runs ``.noise`` on the same netlist, code and corner, with the
       source and channel resistors noiseless, and prints ``noise_mv``,
       ``input_noise_mv`` and ``q_factor`` = (eye height / 2) / noise. It
       fails if the post_amp's rppd loads show no thermal noise.
     - Row ``q_factor`` (at least 7) at every corner in ``signoff run``:
       11.9 (ff_hot) to 21.5 (ss_cold). ``make crossings`` prints it at ss_hot_fast_rc and
       ff_cold_slow_rc (``doc/crossings.rst``), and the datasheet gives Q and
       the error rate it extrapolates to at every corner. Each cal_mux gate
       is at most 200 ohm (row ``cal_gate``): 106 ohm at worst, ss_cold.
       Done for the chain.
   * - 21
     - With dout stuck low the PRBS7 checker loads seven zeros, predicts
       zeros for ever and every code and trim "receives".
     - serious
     - Seven zeros never lock, and a counted period must hold exactly 64
       ones.
     - ``ctrl_tb`` (row ``ctrl_bench``): ``dout_stuck_high``,
       ``dout_stuck_low``, ``input_steady_high`` and ``input_steady_low``
       (a steady level during training only, with calibration unharmed)
       end in fail, as do ``no_preamble`` and ``clock_on_transitions``. The
       planted fault ``ctrl_steady_low_locks`` removes both guards, and
       ``input_steady_low`` then ends done with a code chosen from a dark
       input, which fails the row. Done on the logic side.
   * - 22
     - Training on the model at every channel and corner, several
       transistor calibration seeds and the flow together would take 150 to
       190 CPU-minutes of CI.
     - minor
     - CI runs the calibration search on 30 seeds at tt only, as DC
       operating points, and the calibrated error counts and the drift are
       ``make yield`` records.
     - CI runs ``training`` through the 5 MHz channel at every corner,
       ``training_slow`` through the 1 MHz channel at tt and ``cal_loop`` on
       one seed at every corner. Every channel from 0.7 to 5 MHz at every
       corner is the record of ``make training-map`` (``doc/training.rst``),
       and more calibration seeds that of ``make cal-loop``
       (``doc/cal_loop.rst``). The CPU time of ``.ci/run`` is in the README.
   * - 23
     - Instances added ahead of the existing ones change which devices
       mismatch sample k draws, so the offset and yield records would be
       redrawn.
     - minor
     - ``Xcal`` and ``Xtrim`` come after every other instance in
       ``haber_lume`` and in every deck that builds the chain.
     - ``offset`` on the same 30 seeds at tt gave the same offset of every
       sample within 0.1 uV with the two blocks in place, and offset_sigma
       stayed 14.69 mV. ``trim`` prints ``op_first_bit_mv`` in every sample,
       and ``make yield`` refuses a calibrated sample whose figure differs
       from that of ``offset`` on the same seed. ``cal_loop`` prints it from
       each of its three runs and matches make yield's seed 14 (-17.4713 mV
       at tt, -17.1416 mV at ff_cold). Done.
   * - 24
     - Each eye edge is floored to a step, so codes whose eyes differ by one
       or two steps would fail a one-step bar.
     - minor
     - Ties within two steps go to the lower code, and the training row's
       bar is two steps.
     - The controller takes the lowest code whose eye is within two steps
       of the widest. ``ctrl_tb``: ``tie_to_lower_code`` (codes 2 and 3 at
       61 and 62 steps) chooses code 2. Rows ``training_eye`` and
       ``training_slow_eye`` (``eye_shortfall_lsb`` at most 2): 0 steps at
       the five corners through the 5 MHz channel and at tt through the
       1 MHz channel (``doc/training.rst``).
   * - 27
     - At ff_hot the post_amp pair and its cascodes leave saturation (pair
       -55 mV, cascode -37 mV below Vdsat), and its gain falls from 11.5 to
       7.45.
     - serious
     - Pair wells at vdd, the cascode gate hung from the pair's source
       through an rppd drop and a replica cascode, wider cascodes, and op,on
       lowered to 0.26 to 0.37 V with wider CM sinks (note *post_amp's stack
       left saturation at the fast and hot corner*).
     - ff_hot is a sign-off corner, so every row runs there. ``headroom``
       prints ``amp_margin_mv`` for the post_amp's tail, pair and cascodes
       (row ``amp_headroom``, at least 50 mV): 60.4 mV at worst, the pair at
       ff_hot. ``amp_gain`` gives the gain before and after (10.3 at ff_hot,
       from 7.45). Done at the corners; at the ss_hot_fast_rc crossing the
       slicer's tails keep 21.6 and 44.5 mV, which ``signoff/pending``
       lists.
   * - 28
     - Bias mirrors and unit devices below saturation at ff_hot: bias_gen's
       ib_amp sink, the vcp branch's ``Xncp``, the units' NMOS cascodes and
       CMFB sinks.
     - minor, serious for a mirror that sets a block's current
     - bias_gen's exported cascodes and the slicer's gain-stage pair are
       wider, so every mirror that sets a block's current keeps at least
       61 mV. ``Xncp``, the unit cascodes and the unit sinks stay in or near
       triode on purpose, and their netlists say why.
     - ``headroom`` reviews every MOS device of the chain at its operating
       point (extracted gm_core), writes ``op_review.csv`` and prints the
       worst margin of each block and role; the mirrors that set a block's
       current are part of ``amp_headroom``. Done.
   * - 37
     - The whole-chain transients ran at a fixed 50 ps step: ``ber`` forced
       55,669 points over 2.7 us and took 56 of CI's simulated
       CPU-minutes, which leaves no room for a two-channel transient.
     - serious (budget)
     - Each transient's step and tolerance come from a recorded comparison at
       every corner, with the reason beside its ``.tran`` line. ``ber`` runs
       at a largest step of 200 ps and reltol 1e-3. ``steps`` and
       ``startup`` keep theirs.
     - ``doc/simulation_cost.rst`` (ber): the eye moved by at most 0.091 mV
       at every corner, at 200 Mb/s and in two offset cases, with identical
       errors, latency and power, at a third of the transient's CPU. CI's
       time stands on the record's first line.
   * - 38
     - A cal_req or train_req edge one clock after rst_n rises is lost, and
       busy stays low.
     - minor
     - The clock from which requests are taken is stated: the pin must be low
       at the third rising edge after rst_n rises and rise after it
       (``doc/controller.rst``, Reset, and the datasheet's pins).
     - ``ctrl_tb`` cases ``request_third_clock`` (taken) and
       ``request_second_clock`` (ignored as held through reset). Done.
   * - 39
     - In ``cal_loop`` the noise points' spacing was also the largest step, and
       at reltol 1e-3 op,on's noise read 9 to 14% below the ``.noise``
       figure, while a tolerance on the trim code and residual would pass.
     - serious
     - The points stay 0.5 ns apart and the largest step is half of that,
       which brings op,on's noise within 3% at every corner.
     - ``cal_loop`` prints ``window_noise_ratio``, held between 0.95 and 1.05
       by the project row ``cal_loop_noise``; the comparison is in
       ``doc/simulation_cost.rst`` (cal_loop). At ff_hot the code moved by
       one step, which ``signoff/pending`` lists.
   * - 40
     - At ``ber``'s step Gear damps the 460 MHz package ringing, so a bounce
       taken at that step reads low.
     - serious
     - The bounce is read from a short window at 50 ps or less, compared once
       with a 20 ps run, and errors are counted at the chain's step.
     - Open: the two-channel benches are not built yet.
   * - 41
     - The CPU budgets did not add up to the wall time at the measured use of
       the cores.
     - serious
     - Wall time on 8 cores binds, 25 minutes now and 30 with the second
       channel, with the CPU of ``time bash .ci/run`` beside it. The longest
       own rows start first, and both configurations run at once.
     - The first line of ``doc/simulation_cost.rst`` and the README's CPU
       table, from the same CI run. Runs of the same netlists took 23.1 to
       27.8 minutes, which ``signoff/pending`` lists.
   * - 42
     - A step chosen on today's well-damped chain would read a true 12%
       overshoot as about 8%.
     - serious
     - ``steps`` and ``startup`` keep their steps. The comparison is rerun on
       the drawn blocks and on the two-channel decks.
     - ``doc/simulation_cost.rst`` (Kept as they were). Open for the drawn
       blocks and the second channel.
   * - 43
     - The silent neighbour's noise, sized to the input-referred figure, gives
       op,on about 0.3 mV against 1.9 mV, so its slicer can sit still.
     - serious
     - Size it as ``cal_loop`` does, from op,on's own ``.noise`` rms, and
       check its rms in the silent stretch.
     - Open: ``xtalk_mode`` is not built yet.
   * - 44
     - The trim DAC's output current follows vdd: 2.0 uA/V at 10 kHz and
       15 uA/V at 100 MHz at ff_hot and -127, so full-scale trim read 32.8 dB
       of input-referred rejection below 10 MHz and 26.5 dB above.
     - serious
     - A small cascode under each source's switches, its gate bound to vdd,
       so the large sources' drains follow vdd and their junctions and Cgd
       put no current into op,on (note *trim_dac passed the supply into
       op,on at large codes*).
     - ``psrr`` at trim 0 and +/-127 at every corner, row ``psrr_trim`` (at
       least 34 dB from 10 kHz to 10 MHz): 34.1 dB at worst, ff_hot at -127.
       The 10 to 100 MHz figure at full scale stays 29.0 dB at ff_hot, which
       ``signoff/pending`` lists.
