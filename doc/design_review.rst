Design review
=============

The receiver's architecture was reviewed before any circuit was drawn, by working concrete cases through it at the worst corner. Each finding below is a case that failed, the fix that the architecture took, and the test or run that now covers it. No limit of the specification was eased for any of them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - With the threshold at the idle level of the AC-coupled ``amp``, a 0 then a 1 after the carrier settles leaves ``amp`` 25 mV below ``vcm``, inside the hysteresis window, so every later 1 reads 0.
     - serious
     - The slicer compares ``amp`` with ``vth`` = ``vcm`` + Voff, two taps of one resistor string in bias_ref; ``thr[1:0]`` selects Voff for 10 % and 5 % index.
     - ``decode`` at every corner, with a pattern that opens on an isolated modulated bit; it prints ``margin_mv``, the smallest distance from a level to a trip point.
   * - 2
     - The carrier's arrival drives ``amp`` into the rail, and a pseudo-resistor alone leaves about 0.5 V of it 50 us later at ss_cold.
     - serious
     - settle_ctl closes a switch across Cf from power-up until ``ready`` plus a hold, and for 10 to 20 us after the carrier arrives; ``field`` is an output.
     - ``decode`` prints ``baseline_mv`` (``amp`` less ``vcm``) at 74 us and at the end, at every corner; ``history`` opens the switch a whole step away from rest and must still decode. ``make idle-long`` runs 1 ms of idle before the carrier at the three corners, outside CI. The ``model_ber`` bench sweeps the idle before the first carrier from 30 us to 1 ms at every corner, in the model.
   * - 3
     - The reconstruction of H from H-infinity, T and Tn is an identity, so it passes a reversed injection (T of 0.497 at 180 degrees, error 6e-15 dB).
     - serious
     - The extractor fails unless T is real and positive within 10 degrees at the lowest frequency and crosses unity. H is compared with a separate run of the top without the probe.
     - ``tests/test_gft.py``: ez and jz reversed in each known-answer circuit must fail. The planted fault ``gft_jz_reversed`` turns jz round in the gft deck, and the gft testbench, run at the three corners as the fault's own test, must print the extractor's refusal: T reads 180 degrees at 1 mHz, so ``loop_stability`` gets no margin. signoff's spec check counts a run with no value as a crash, not a failed row, which is why the fault is judged by that printed refusal.
   * - 4
     - Taking the phase of T as 0 degrees in the band adds about 90 degrees: a loop with a true margin of 52.6 degrees reads 143.
     - serious
     - The phase is unwrapped from the lowest frequency, where T is real and positive, and never re-referenced.
     - ``tests/test_gft.py``: two poles give 52.6 +- 1 degrees, one pole 90 +- 1 degrees; a three-pole loop gives a negative margin.
   * - 5
     - The (I - E)^-1 form of H0 is singular where the forward side of the probe is a one-port, as a MOS gate nearly is.
     - moderate
     - H0 = H-infinity T / Tn, printed as derived, for the receiver. The known-answer tests take H0 from a run with the forward transconductance at zero.
     - ``tests/test_gft.py``: with 10 kOhm at the probe, H0 Tn equals H-infinity T within 0.1 dB against the zero-gain run.
   * - 6
     - A 1 us supply ramp pushes about 90 nA through the reference's diode device, so it starts without its start-up circuit and the start-up row could pass with it removed.
     - serious
     - The start-up bench also starts from the zero-current state at full supply, and from a 1 ms ramp, and prints the start-up branch's current after lock.
     - ``startup`` at every corner; the planted fault ``startup_device_deleted`` must fail the ``startup`` row.
   * - 7
     - ngspice's gmin (1 pS a junction) swamps a pseudo-resistor of 1.6 to 16 TOhm at ss_cold, and junction leakage to a well at ``vdd`` puts ``amp`` at the rail at 85 C.
     - serious
     - The pseudo-resistor's wells are tied to its own terminals; the leakage offset budget is 20 mV at 85 C. ngspice's default gmin is kept, because at 1e-15 the extractor refuses the ss_cold run (T at 1 mHz at -48.5 degrees, as only femtoampere conductances remain at ``sum``) while the operating point and the margin agree.
     - ``gft`` prints ``amp_offset_mv`` at every corner. ``make gmin`` runs gft at default gmin and at 1e-15 at ss_cold and at ss with 85 C: ``amp_offset_mv`` -0.114 and -0.136 at ss_cold, -0.0087 and -0.0094 at ss with 85 C, margin 88.10 degrees both ways at ss with 85 C.
   * - 8
     - The mismatch budget was the whole 2 mV limit on mean +- 3 sigma of 30 samples, whose sigma can read 1.21 times high, so a design that just meets it fails about half the time.
     - moderate
     - Budget 3 sigma at most 1.2 mV and mean at most 0.3 mV at ``det``; the trim's mid code adds exactly nothing (sign and magnitude, no current at magnitude 0).
     - ``threshold`` prints its error per sample, and the row ``threshold_mismatch`` holds 30 samples on the extracted core. ``make threshold-300`` runs 300, outside CI.
   * - 9
     - A detector conversion gain of 0.8 is at the native follower's ceiling (0.72 to 0.74 below L = 0.6 um).
     - moderate
     - Budget 0.72; nfet_03v3_nvt with 0.6 <= L <= 0.908 um; coupling capacitor at least 50 times the gate node; Voff sized from the smallest step.
     - ``detector`` runs env_det inside the top at 300 and 245 mVpk at every corner and prints ``det_step_gain``, the step at ``det`` over the coil's step, held to the budget's 0.72 by the project's row ``detector_gain``: 0.754 to 0.786 (steps of 41.3 to 42.4 mV at 300 mVpk, 10 %). The model takes the gain from its own detector block run at each corner.
   * - 10
     - The correlator wakes with no modulation: on carrier loss ``amp`` rails and the register walks to 0x0000, so pattern 0xFF00 with ``max_errors`` = 0 matches.
     - moderate
     - The correlator arms only after 16 bits since reset, ``clear`` or the rise of ``field``. While ``field`` is low, its register and arming count are held clear by a reset asserted asynchronously, because the clock stops with the carrier, and released through a two-flop synchroniser. The datasheet states that a pattern must differ from every step word by more than ``max_errors``.
     - The ``logic`` bench, row ``logic_bench``: streams from the model at its block-run parameters at tt through carrier arrival, 1 ms idle, carrier loss and a modulated run soon after the carrier returns, with 0xFF00, 0x00FF, 0xFFF0, 0x0FFF, 0xFFFE and 0x8000 at every ``max_errors``. The planted fault ``field_reset_dropped`` resets the register from ``rst_n`` alone and must fail it.
   * - 11
     - The low-pass budget claimed that edges settle within a tenth of a bit; at 250 kHz an edge reaches only 77 % in 0.94 us.
     - minor
     - Budget restated as a 10-90 % rise of 0.6 to 1.4 us, under 15 % of a bit.
     - ``decode`` prints ``margin_mv`` and ``delay_us``.

Baseline restore
----------------

bb_restore was added after the first cut, when the history testbench showed that a displaced baseline is never restored. It is a transconductor with an 8 nA tail that drives ``sum`` until ``amp`` equals ``vcm`` while ``field`` is high, ``settle`` is low and ``rx_data`` reads the unmodulated carrier, and it is parked otherwise. The change was reviewed by working its cases through in simulation.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Parked on ``vcm``, the restore's pair current flows into the ``vcm`` tap and closes a loop through the OTA's non-inverting input that the GFT probe does not break; T reads 180 degrees at 1 mHz.
     - serious
     - The output parks on the restore's own mirror input.
     - ``gft`` at every corner.
   * - R2
     - Parked away from ``sum``, the output switch's junction on ``sum`` is biased by 0.3 V, and gmin alone moves ``amp`` 137 mV from ``vcm`` at the operating point.
     - serious
     - The output switch's well sits on ``vcm``.
     - ``gft`` prints ``amp_offset_mv`` at every corner.
   * - R3
     - Active without carrier, the restore would be part of the operating point, and a slow threshold ramp could never reach the trip points.
     - moderate
     - The restore is enabled only while ``field`` is high; the threshold testbench parks it for its ramps after letting it set the rest level.
     - ``gft`` and ``threshold`` at every corner.
   * - R4
     - A fast partial drop of the carrier with ``field`` still high lifts ``amp`` above ``vth``; ``rx_data`` then stays low, so the restore stays parked and the receiver reads 0 until the carrier is lost or returns.
     - moderate
     - A watchdog in settle_ctl restarts the settle one-shot once ``rx_data`` has read modulated for longer than the longest legal run (case 14 below).
     - Row ``lockup_recovery`` at every corner.

Second review of the architecture
---------------------------------

A second reading of the architecture found four more cases. Each is entered here as it held for the architecture, with what the design now does about it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - An AC-coupled baseline shifts with the data: after twelve modulated bits the next isolated modulated bit can stay under the upper trip point, and a long balanced stream settles the modulated level at about S/2, which is Voff itself.
     - serious
     - bb_restore holds the unmodulated level at ``vcm`` while the carrier is present, so the data history no longer moves the baseline.
     - ``history``: the switch opens a whole step from rest, then twelve modulated bits, one unmodulated, one modulated and a 48-bit balanced stream, at every corner (row ``baseline_recovery``). The ``model_ber`` bench runs a long balanced stream with runs of 12 modulated bits through the model at every corner.
   * - S2
     - After the single settle, a slow rise or fall of carrier amplitude (70 mV at ``det`` over 20 ms) moves ``amp`` by several hundred millivolts, and the pseudo-resistor cannot follow, so every bit reads the same.
     - serious
     - bb_restore follows such drift in both directions while ``field`` is high. Without it, a scratch copy of the tt ``drift`` run ends the falling drift with ``amp`` 627 mV above ``vcm`` and the rising one 308 mV below, with 16 of 32 bits wrong.
     - ``drift``: after one settle the carrier falls, then rises, by 100 mVpk over 20 ms, then the pattern, at every corner (row ``carrier_drift``). It drives ``det`` directly; the same drift through the coil is not run.
   * - S3
     - Supply movement after settling moves ``amp`` by 11 times the movement of ``vcm`` less 10 times that of ``det``, but ``vth`` by only about that of ``vcm``; a 1 ms supply ramp with the carrier on opens the switch with 0.5 V of ramp still to come.
     - serious
     - bb_restore removes the offset while the carrier is present. settle_ctl still releases at a fixed hold after ``ready``.
     - ``make decode-ramp`` decodes after a 1 ms ramp with the carrier already on, at the three corners, outside CI. Without a carrier, settle is held until ``det`` rests and the supply is steady (case 13 below, ``make ramp-idle``). With the carrier on through the ramp the hold does not wait for the supply, which is listed as ``settle_ramp_carrier``.
   * - S4
     - The correlator stays armed through a loss of field; twelve 0s read during a carrier gap and four 1s after it match a pattern of twelve 0s and four 1s, and a stopped ``clk`` joins bits from before and after the gap.
     - serious
     - The correlator must clear its shift register and arming count asynchronously while ``field`` is low, and release them through a synchroniser.
     - The ``logic`` bench streams a carrier gap in the middle of the pattern, and the fault ``field_reset_dropped`` must fail ``logic_bench``.


Review of the first whole receiver
----------------------------------

The receiver as first built, with bb_restore, was reviewed by reading every cell and by simulation: decode at the three corners with the internal nodes written out, small-signal runs of the stage with the restore active, and long modulated runs through the coil at 5 % index. Each case below was shown by a run.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 12
     - ``field`` pulses at power-up with no carrier, from 2.99 to 3.58 us at tt and from 2.15 to 2.80 us at ff_hot, because ``ready`` rises before settle_ctl's bias current arrives and its comparator reads a carrier until then.
     - serious
     - ``field`` is gated with ``ready`` and with the end of a power-up hold whose ramp runs on settle_ctl's own bias current.
     - Row ``field_power_up``: decode's ``field_early_us`` at most 0 at every corner.
   * - 13
     - The settle switch opens while ``det`` is still rising after power-up, so ``amp`` rails until the carrier's one-shot; a 1 ms supply ramp opens it with the ramp still to come.
     - moderate
     - The power-up hold starts only once ``ready`` is high, ``det`` is within about 10 mV of ``idle`` and no supply ramp is sensed, or once a carrier is seen. Three attempts to make the hold wait with a carrier failed: a supply-level sense cannot be placed between 1.44 and 1.58 V at ss_cold at every corner, a trip that catches a 1 ms ramp at ff_hot brings ``steady`` at 63 us or later after a 1 us ramp at ss_cold, and a clamped slope node fires on the slow ramp. With the present trip, waiting for ``steady`` would let go 3.5 us after the pattern of ``decode_ramp`` starts at ss_cold.
     - Row ``baseline_idle``: decode's ``baseline_idle_mv`` within +-40 mV at every corner. ``make decode-ramp``, ``make ramp-idle`` and ``make idle-long`` at the three corners, outside CI. The case of a carrier present through a slow ramp is open (``settle_ramp_carrier``).
   * - 14
     - A fast partial drop of the carrier with ``field`` high leaves ``amp`` above ``vth`` and the restore parked for good: 8 bit errors at tt.
     - serious
     - A watchdog in settle_ctl counts while ``field`` is high and ``rx_data`` reads a modulated bit, and restarts the settle one-shot after about 200 us, which is longer than the longest legal run of 16 modulated bits (151 us) at every corner.
     - Row ``lockup_recovery``: the drop from 400 to 300 mVpk within 1 us, then the pattern 300 us later, at every corner. Rows ``modulated_run_5pct`` and ``modulated_run_10pct`` hold a legal run of 16 modulated bits.
   * - 15
     - The restore closes a second loop from ``amp`` to ``sum`` whose stability was not shown.
     - moderate
     - The GFT extractor probes the restore loop at its own break, between its output and ``sum``, with the main loop closed and the restore enabled by the testbench's wiring. A larger restore pair, tried for the threshold budget, cost this margin and was dropped.
     - Row ``restore_loop_stability``, at least 55 degrees at every corner, on the extracted core. The main loop with the restore active is probed by ``make gmin``.
   * - 16
     - ``amp`` creeps upward while the restore is parked through a run of modulated bits, so at 5 % index a steady carrier locks the receiver.
     - serious
     - The creep was made by the simulator. A convergence study showed that the Newton voltage tolerance, not the step, sets it, so every testbench runs with a vntol of 1e-10 V, set once in the configuration. No device on ``sum`` carries more than 1 pA into it.
     - Rows ``modulated_run_5pct`` and ``modulated_run_10pct``: 16 modulated bits, then unmodulated bits, through the coil at every corner.
   * - 17
     - The planned model cannot reach the chain gain of the receiving state, where the restore makes the stage a high-pass near 10 to 20 kHz.
     - serious
     - The model must carry the restore from a block run, and ``model_agreement`` is judged in the receiving state.
     - Rows ``model_agreement`` (restore active) and ``model_agreement_parked`` in the ``model`` bench, within 1 dB at every corner. In that bench the restore lowers the transistors' 10 kHz chain gain by 3.16, 0.95 and 6.25 dB at tt, ss_cold and ff_hot, and the model, with the restore's gm, static curve, pole and Cf from its block run, gives 3.16, 0.71 and 6.22 dB.
   * - 18
     - The restore raises the supply's coupling into ``amp`` at 100 kHz from -11.5 dB to +2.9 dB.
     - moderate
     - None needed: judged by a supply step during decoding.
     - decode with a +-50 mV supply step of 1 us edges at 150 us (restore parked) and 202 us (restore active), at every corner, in scratch copies before rx_core was drawn: no bit error, smallest margin 100.7 mV against 140.0 mV without the step. Not kept as a row, because it did not fail.
   * - 19
     - A decode run that stops early prints ``bit_errors = 0`` and ``margin_mv = 1000``.
     - minor
     - Every testbench that counts bits starts its error count at the number of bits sent and its margin below zero, and counts a bit only once its measures succeed.
     - The decks themselves, shown with a run cut short.

Review of the modes, the range and the processor time
-----------------------------------------------------

The plan for the ``sens`` and ``lp`` modes, the overload range, the drawn receiver and the processor time of CI was reviewed by reading it against the netlists and the last results. The cases below are those that the present design covers. The ``lp`` mode, the mode changes and the drawn leaves are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 21
     - Overload was estimated to clip ``det`` and lose the step: at 1.5 Vpk and ss_cold ``det`` would need 1.65 V from a 1.62 V supply. Decode runs at 1.5 Vpk refuted the failure but confirmed the trend, with the margin at ss_cold less than half that at tt.
     - moderate
     - Rows hold the range, and a make target finds its edge. A junction clamp at ``rf_in`` is ruled out, because it drifts by about -4 mV/C for two junctions. A linear gain step ahead of the follower is the fix if a row fails.
     - Rows ``range_700mv`` and ``range_1500mv``: the pattern in two bursts through the coil, 0.7 Vpk and then 1.5 Vpk at 10 % index, at every corner. ``make range-edge`` decodes one burst at 1.5, 1.75, 2, 2.5 and 3 Vpk at the three corners: the largest amplitude decoded at every corner is 1.5 Vpk, and at 1.75 Vpk ``det`` lies 0.3 mV below the supply at ss_cold and every bit reads unmodulated (failure note "det reached the supply above 1.5 Vpk").
   * - 24
     - CI would pass 120 minutes on a machine with 2 cores: the last run took 1961 s on 8 cores, and the new decodes at three corners add about 70 processor minutes.
     - serious
     - Each testbench's processor minutes are measured in CI and listed in the README, and their sum is held within 160. The carrier testbenches step at 4 ns after a step study (failure note "Margins at a 2 ns step"). The ``sens`` records of the model share the block runs of the 10 % record. The gft fault runs its corners one at a time, so that its log gives its processor time.
     - ``.ci/run`` prints each testbench's minutes and the total after ``make test``, read from signoff's run folders by ``prowl_wake.cpu_time``, and the processor time of every process of the run. The README's table of testbenches gives the figures of the CI run.
