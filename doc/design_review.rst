Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it, and a second
set of cases was raised later against the plan and the specification. This table keeps the
result. A case is closed by the fix in the design and by the test or run named beside it. A bench
marked "outside CI" is in benches/long_runs.toml and runs with ``make long``, because it does not
fit CI's time; its row stands in signoff/pending with its best figure. "Not built yet" means the
test is listed in signoff/pending.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Slow mode at tt: about 100 flip-flops on a 64 MHz clock draw 0.13 to 0.20 mA from vddd,
       so idd_slow reaches 0.66 to 0.73 mA against 0.7. d_cosim draws no current, so a bench on
       it would pass a failing design.
     - high
     - 32 MHz clock. The output bank is clock-gated (sg13g2_lgcp_1) to the three ticks a phase
       on which a line can change. Lines with the same waveform share a flop and a shifter.
     - idd command bench, outside CI: one frame after valid rises in each mode, the channel
       with the d_cosim phase generator plus the standard-cell phase generator at transistor
       level in a deck of its own. The channel part gives 1.819 mA fast at tt; the standard-cell
       part stops with a timestep too small under gear and trap, so the row has no total yet.
   * - 2
     - Summer in hold (Cf alone in the loop, beta about 0.9, 2 pF on vout) had 50 to 52 degrees
       with an amplifier sized for 62 degrees in its sum phase, and no bench covered it.
     - high
     - Every phase is a design load of wt_amp, with its real switches.
     - pm bench: E and O write (O's with E reading into it, both loops live), E and O read,
       summer in B, hold and reset, built from the real cells and fed from wt_bias, at vout =
       vref and vref +/- 1 V, full and quarter bias, at every corner.
   * - 3
     - ff_hot, fast mode: the summer's own noise in hold and the element terms reach 177 to
       205 uVrms against 200.
     - high
     - wt_amp input noise at most 10 nV/rtHz at 125 C. Each phase's .noise is integrated to
       the sweep's end (10 GHz), with the share above ten times its closed-loop bandwidth
       printed, and the kT/C terms take the corner's own cap_cmim values.
     - noise command bench at every corner, term by term; labelled an estimate. Integrated to
       the sweep's end, from the real cells and wt_bias, it gives 218 uVrms at ff_hot, so the
       row is open (signoff/pending).
   * - 4
     - thd at ff_hot and 3.0 V: the constant-gm bias grows every overdrive, so an output stage
       sized at ss_cold enters triode 0.5 V from a rail. vin could reach vref +/- 1.3 V.
     - high
     - Output stage sized for 0.5 V from either rail at 125 C and 3.0 V, ff and ss, with A0 at
       least 66 dB there. The vin range is vref +/- 1.0 V, and dc_gain drives both ends.
     - amp_rails bench (A0 against output level, ss_hot and ff_hot at 3.0 V); thd at every
       corner at 3.0 V and dc_gain at vref +/- 1.0 V, both outside CI.
   * - 5
     - CI time: a 64 MHz clock and 60-sample records total 390 to 460 CPU minutes.
     - medium
     - 32 MHz clock, short coherent records and a valid wait that depends on the mode. The
       profile and the cuts are in doc/simulation-cost.md.
     - Every channel bench prints cpu_s and timepoints; README gives the CI time. A fast run
       still takes about 22 CPU minutes, so only part of the channel benches run in CI.
   * - 6
     - A 10 % unit on a rotating CC moves tones onto the measured bins, so fixed-weight
       estimates are 6 dB optimistic, and the planted 10 % fault on an x(n-2) CC escaped every
       row.
     - medium
     - The model will carry each of the 20 CCs with its own weight. The planted fault is a
       10 % large x(n) CC, which fails function_typ.
     - The planted fault in CI. The model against the channel with one large x(n-3) unit is
       not built yet.
   * - 7
     - E write: opening the feedback switch first isolates the virtual ground with the written
       cap still on it, which costs 44.5 to 50.6 dB at fs/8.
     - medium
     - The inner-plate switch is the early copy in E and O; the feedback and outer-plate
       switches open with the late ones. The write lag (R_outer + R_inner) Cs matches a vin CC's
       (R_late + R_early) Cu.
     - Logic bench checks that every early line opens a tick before its late partner; switch
       bench prints both lags; rej_fs8_fast at tt against the 50 dB stretch.
   * - 8
     - vref takes 16 Cu of signal-dependent charge a sample; through a 20 kohm divider with
       10 pF the residue at fs/8 fails rej_fs8_fast and function.
     - medium
     - vref is driven through 100 ohm with 2 nF at the pin, the network of every channel bench
       and the one that the README's figures hold for. A resistive source within 150 ohm but
       without the pin capacitor fails early in the valid window.
     - Every channel bench; the function bench with 10 kohm and 10 pF (outside CI, doc/review-runs.md)
       gives 18.08 dB against 63.29 dB. The resistive source without the pin capacitor has no
       bench of the project (README).
   * - 9
     - vdd up with vddd absent: every cross-coupled shifter settles by mismatch and random
       switches join vin, vref and vout.
     - medium
     - wt_pgood holds every shifter at the reset state of its line until vddd exceeds about
       0.9 V: lines that are closed in reset (CC early, Cf reset, element feedback, summer reset)
       are held closed and all others open, so each amplifier follows vref and no switch joins
       two driven nodes. The shifter is characterised at its own worst case.
     - Supply sequencing runs (vdd first, vddd first, joint ramp) outside CI: the open lines stay
       open, but |I(vref)| peaks at 39 to 56 uA and |I(vin)| at 1.1 uA against 1 uA, so the case
       stays open in signoff/pending (doc/review-runs.md);
       lvlshift bench at sf, -40 C, 3.6 V, 1.08 V (doc/simulation-cost.md).
   * - 10
     - Reset as first written tied vout to vref through a Cf's use and reset switches, or left
       the summer without a loop.
     - low to medium
     - One X-to-vout reset switch; in reset both Cf are in reset, the element amplifiers are in
       unity gain, and no pair of lines that joins two driven nodes is on together.
     - Logic bench over reset, mode changes and both modes; channel run at tt with rst_n low
       for 2 us, outside CI (doc/review-runs.md): the vref current peaks at 1.7 nA in reset and
       vout sits 0.01 mV from vref.
   * - 11
     - Offset stretch: the summer's sigma times two is 7.8 mV at three sigma before its
       systematic part.
     - low
     - Summer offset sigma at most 0.9 mV and a systematic part at most 1 mV.
     - offset bench, 16 seeds, three sigma, outside CI; the systematic part from the same
       bench without mismatch.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 12
     - Bias settling and the eight-sample refill run in series, so valid rose after 24 fast
       samples where a slow-to-fast change needs 28, and after 8 slow samples where a slow-mode
       power-up needs 13.
     - high
     - valid waits 28 samples in fast mode and 13 in slow mode after reset and after a mode
       change.
     - Logic bench (valid stays low for the whole wait after every reset and every mode change
       taken at a frame boundary); dc_gain runs through a fast-to-slow change (outside CI). In CI
       at every corner, each row at most 1 mV: powerup_slow, a slow power-up with rst_n released
       at the end of a 10 us ramp (row powerup_valid), and mode_change, a slow-to-fast change at
       the first frame boundary after reset (row mode_change_valid).
   * - 13
     - A 2 ns skew between E and the vin CCs passes every fs/8 row but leaves 36.8 dB at the
       seventh harmonic, which aliases onto fs/8.
     - high
     - Sampling lags matched by construction (3 to 6 ps between a write and a vin CC); every
       sampling edge comes from the same tick.
     - rej_fast in CI at every corner: tones at 7fs/8 and 3fs/8 in one segment after the fs/8
       tone, project rows rej_7fs8_fast and rej_3fs8_fast (at least 40 dB), and the skew between
       E's write edge and the vin CCs' sampling edges at the switch gates, row
       sampling_skew_fast (at most 0.7 ns). O never samples vin, so its edges are not part of
       the skew.
   * - 14
     - Nine lines per element cannot open the inner plate before the outer one, so either
       signal-dependent charge reaches taps 4 to 7, or held caps are driven from their outer
       plates.
     - high
     - Each element has thirteen switch functions: four inner (early in a write, whole read),
       four write, four read and one feedback.
     - rtl/wt_phasegen.sv drives the thirteen element lines (e_i1 to e_i4, e_w1 to e_w4, e_r1
       to e_r4, e_fb, and the same for O); the logic overlap bench (benches/logic/overlap_tb.sv,
       run by ``make test``) fails any write or CC late line that opens before its early
       partner, and any early or late line that is on with its dump line.
   * - 15
     - A tone at exactly fs/2 can be sampled at its zero crossings, so dividing by the known
       amplitude reports a very high rejection.
     - high
     - The fs/2 and fs/4 benches run the tone three times, at 0, 90 and 180 degrees, all read
       at the same offset into their segments. The fixed pattern of the switch sequence and
       the tone's residual are separated and the rejection is taken for their sum. The run
       fails unless the sampled input amplitude is 0.5 V within 2 %.
     - tests/test_record.py: test_fs2_at_its_zero_crossings_fails and
       test_even_tone_with_two_phases_fail fail the wrong records;
       test_pattern_at_fs2_against_a_residual_of_the_other_sign and
       test_unequal_terms_at_fs4_in_both_orders assert the known residual and pattern. The
       tone records of finding 17 carry every tone at three phases.
   * - 16
     - In reset all 20 CCs hang on X while the reset switch closes the summer's loop, a case
       that pm did not cover.
     - medium
     - In reset the CC dump lines are open and only the early lines are closed, which holds the
       top plates at vref.
     - pm bench (benches/pm.py), state sum_reset, built from wt_summer and both wt_delay_bank
       cells with the lines at their reset levels and fed from wt_bias, at both bias settings
       and every corner in CI.

Review of the landed benches
----------------------------

The landed benches and measurement code were read and tried on constructed records, and a later
reading of the plan's changes added findings 25 to 28 with a sample-level model of the rotation.
Findings 22 to 24, 26 and 27 are taken with later work and are not entered here yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 17
     - fs/8, 3fs/8 and 7fs/8 were read at one tone phase. An error in one rotating CC puts
       L e^(j phi) + M e^(-j phi) into the tone's bin, so one phase can read tens of dB high
       (55.9 dB against a worst of 38.2 dB for one CC 20 % large).
     - high
     - Every tone runs at 0, 90 and 180 degrees (odd multiples of fs/8 alone at 0 and 90), 24
       reads a segment after seven samples of settling, in records that carry at most one odd
       and one even multiple of fs/8 (benches/tone_record.inc). ``measure.post record`` solves
       the bin of each segment for L, M and the fixed pattern s, with the tone's phase measured
       from the sampled input, and takes the rejection against |L| + |M| + |s|.
     - tests/test_record.py: test_cap_scan_reads_the_worst_phase_and_frame puts each of the 20
       CCs at +10 % and -10 % on its rotation slot (measure/rotation.py, checked against the RTL
       and the summer by test_model_follows_the_rtl_and_the_summer) in every record type and
       at every frame offset, and holds the figure within 0.05 dB of the model's worst over
       phase and frame (largest gap 0.009 dB). The 'best phase' mutation fails seven tests.
       rej_fast, rej_fs2_fast and rej_harmonics_fast run in CI at every corner.
   * - 18
     - At fs/4 the old three-phase formula was 3 dB optimistic for unequal L and M in
       quadrature, and the 'best phase' and 'no 90 degree run' mutations passed every test.
     - high
     - The solution of finding 17.
     - tests/test_record.py: test_unequal_terms_at_fs4_in_both_orders. The mutations 'best
       phase in place of worst' and 'one phase dropped' each fail tests (7 and 15), run once on
       a copy of measure/.
   * - 19
     - The tones post checked only the sampled amplitude in the aliased bin, so a 7fs/8 tone
       drawn at fs/8 passed.
     - medium
     - The continuous stimulus of each segment is fitted to its named tones between the
       samples, and the record fails if it misses them by more than 2 % of the amplitude.
     - tests/test_record.py: test_swapped_harmonic_fails; the 'no frequency check' mutation
       fails it.
   * - 20
     - dc_gain read the slow pair only when the record held a slow segment, so a record cut
       before the slow segments printed one fast gain and passed.
     - medium
     - Both modes are required. The dc_gain bench now runs a slow power-up, two slow levels, a
       slow-to-fast change and two fast levels in one transient (``measure.events``).
     - tests/test_events.py: test_record_cut_before_the_fast_levels_fails.
   * - 21
     - mode_change took its settled output three reads after the eight it checks, with a DC
       input, so a stale tap could not show and a slow tail read low.
     - medium
     - The input steps before each event's reads: by 1 V between samples 4 and 5 of the slow
       power-up, so a sample taken while the bias starts up shows if it stays in a tap, and
       down by 0.5 V to vref - 1 V between the last slow sample and the first fast one. The
       input is flat through each event's reads, and each of the first eight valid reads is
       held to the mean of the level's last three. Stepping up to vref + 0.5 V at the change
       stops the transient at ss_cold (signoff/pending, cause not traced). A tail much slower
       than the run is still seen only in part; the bias bench holds the bias to 5 us after the
       ramp.
     - tests/test_events.py: an error on reads 5 to 8, a stale tap of the old level in the
       first fast reads, and a skipped read, an early valid, an unstepped event, an input that
       moves through the reads and a short event, each of which fails. dc_gain runs in CI at
       every corner.
   * - 25
     - A draft record put fs/8, fs/4, 3fs/8 and fs/2 together at one phase, so samples 2 and 6
       of every eight were zero and one CC never held the tone, and fs/8 and 3fs/8 traded
       energy through the rotation.
     - high
     - At most one odd and one even multiple of fs/8 a record: fs/8 with fs/4 (rej_fast,
       rej_slow), fs/2 with 7fs/8 (rej_fs2_fast), fs/2 alone (rej_fs2_slow), 3fs/8 with 3fs/4
       (rej_harmonics_fast), 5fs/8 alone (rej_5fs8_fast). Each record stays inside
       vref +/- 1.0 V.
     - tests/test_record.py: the CC scan of finding 17 over every record type;
       test_two_odd_tones_fail, test_two_even_tones_fail and
       test_stimulus_outside_the_input_range_fails.
   * - 28
     - Eight reads cover the three positions of the 12-sample frame unevenly, so the figure
       moved with the record's start (43.6 to 45.8 dB for one x(n-2) CC 10 % large).
     - low
     - 24 reads a segment (12 for fs/2 alone). For that case measure/rotation.py gives 47.64 dB
       as the worst in the tone's own bin, and 44.12 to 45.49 dB with eight reads, where the
       images at the tone +/- fs/3 leak into the tone's bin. A 24-read record puts them in bins
       of their own, and the rows are taken in the tone's bin.
     - tests/test_record.py: the CC scan of finding 17 at every frame offset.

Review of the drawn core, the logic's current and the run table
---------------------------------------------------------------

Findings 29, 30, 32 and 33 come with the drawn core, the model and the logic, and are not entered
here yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 31
     - At the landed cost the locked rows alone came to about 60,000 CPU s, 125 minutes on eight
       perfectly packed cores, before the project's rows.
     - high
     - The mismatch row reads the tap-weight bench, a block run, in place of nine channel runs.
       The fast tone records run under the trapezoidal method, chosen against a tight gear
       reference of the function bench. rej_fs2_fast carries two records after one power-up,
       and the dc_gain run carries the slow power-up and the mode change. The slow-mode tone
       records and the 5fs/8 record still do not fit and run with ``make long``, their rows
       pending with the slow rows' figures at every corner and 5fs/8's at tt.
     - doc/simulation-cost.md: the batch of every record at tt beside the function bench, the
       method comparison and the run table; CI timed on a clean clone (README).
