Design review of the channel plan
=================================

The plan was reviewed before any design work by three reviewers who got only the requirements and the plan. Each hunted one kind of failure (ordinary operation, limits and mode changes, budgets) and worked concrete cases by hand and with short ngspice runs. The plan was fixed for every finding, and no limit was changed. This table keeps the project's own account of each finding: what failed, what the plan now does, and which test or run covers it today. A row that names a later part says plainly that it is not covered yet.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A PMOS input pair cannot work at an input common mode of 0.9 V. ``pfet_01v8`` needs about 0.99 V of VSG at 10 uA and L = 1 um, so its tail sits above the supply or in triode at every corner, and PSRR fell to 46 dB with a 1 % imbalance.
     - serious
     - NMOS input pair with a ground-referenced NMOS tail, folding into PMOS cascodes. Every device keeps VDSAT + 50 mV of headroom at every corner, both crossings and over ``vcm`` from 0.80 V to 1.00 V.
     - Partly. The ``inpair`` cell is the NMOS pair (``designs/inpair.json``, ``netlist/inpair.spice``). The ``headroom`` bench does not exist yet. The device studies ("Device studies for the second plan review", Input pair tail) already find less tail headroom than the plan assumes, see the second review below.
   * - 2
     - The MIM corners move a 50 fF C_F to 57.9 fF (ss) and 42.8 fF (ff), so the gain reads 64.75 dB and 67.37 dB with ideal loop gain, and 95 dB of open-loop gain at ss gives 64.44 dB.
     - serious
     - C_F as one square plate, corner area capacitance and dw in the hand model, open-loop gain of at least 100 dB at ss as a sizing constraint, one trim after the first extraction, symmetric feedback crossings.
     - Partly. ``tests/test_model.py`` holds the hand model's C_F at 57.9 fF and 42.8 fF from the kit's capacitor corners, and a case at 95 dB of open-loop gain, which gives 64.48 dB and fails the row (the plan's 64.44 dB takes 1/beta of the typical plate; that case is a listed miss). The sizer holds 100 dB at ss with a guard band. R_F and the reset stack add 1.6 fF to 2.0 fF across C_F, which alone would put the 4.85 um plate under the row at ss (64.46 dB), so the sizer trims the plate to put plate and parasitics at 49.85 fF at tt (4.75 um, with 0.27 dB of the window left at ss and 0.14 dB at ff in the hand model). An AC run at tt in ``tests/test_chargeamp.py`` holds the gain to that capacitance within 0.05 dB. The ``ac`` bench at every corner comes with the next issue, and the trim for the wiring with the layout.
   * - 3
     - Multi-finger instances bin on their total width in ngspice while Magic extracts each finger, so a 20 x 1 um ``pfet_01v8`` instance carries 0.63 times the current of twenty 1 um devices, and a 1:10 mirror gave 15.85 uA emitted against 19.88 uA extracted.
     - serious
     - Every transistor is emitted as repeated ``nf=1`` instances of the finger width, and the design file keeps finger width, finger count and L.
     - ``tests/test_binning.py``: a 10-finger device and a 1:10 mirror, emitted against ``signoff extract``, agree within 1 % (0.46 % and 0.005 %). ``tests/test_netlist.py`` checks that every netlisted device is ``nf=1`` with no ``m=``. The same test shows that the effect needs ngspice's default mode: there, one 10-finger instance reads 5.2 % high. With ``ngbehavior=hsa``, which the kit's spinit and our runs set, ngspice bins on W/nf and the naive instance agrees exactly. Those two cases are listed misses.
   * - 4
     - PSRR is invisible before sign-off, because a symmetric schematic has no differential response to ``vdd`` and reads about 306 dB for any sizing.
     - serious
     - A hand-model PSRR term with 3 sigma offsets from fitted Pelgrom coefficients, and a schematic ``ac`` run with 30 samples at each corner in the sizer's check.
     - Partly. The hand model's PSRR sums the supply paths with 3 sigma threshold mismatch from ``designs/mismatch.toml``, and the sizer holds it to 65 dB. The ``ac`` bench with 30 samples comes with the next issue.
   * - 5
     - The Miller-factor fault reaches the prediction check only through a re-size, under which no trial is feasible, so the build stops or the check reads the clean predictions.
     - serious
     - ``alpine predict`` re-evaluates the hand model on the fixed sizes, ``pm_cm`` comes from the two-pole transfer function with C_MIN at ``cm1g``, and "no feasible trial" is its own exit.
     - Partly. The hand model's CMFB1 loop carries C_MIN = 2 C_M (1 + gm9 R1) at ``cm1g``, checked against a hand calculation, and dropping the factor moves its margin from 83 degrees to below 0 (``tests/test_model.py``). The infeasible exit (code 3, naming the unmet constraints) has its test. ``alpine predict``, the prediction check and the fault entry come with the next issue.
   * - 6
     - The half-width load fault is caught only through unequal supply coupling of about Delta g_ds / gm1, roughly 60 dB, so it may escape.
     - minor
     - The fault halves one PMOS folding source, the hand model predicts PSRR with and without it, and it is simulated as it stands and listed if it escapes.
     - Not covered yet. It comes with the amplifier layout.
   * - 7
     - xschem crashes with HOME unset, and with a symbol missing it exits 10 and still writes a netlist without the device, so checking that a netlist exists passes that case.
     - minor
     - A repository rcfile (``xschem/xschemrc``) with the kit's symbol path, HOME pointed at a folder of the build's own, failure on any non-zero exit, on "IS MISSING" and on a device count that differs from the design.
     - ``tests/test_netlist.py``: HOME unset still gives the whole netlist, and a wrong library path, a crash, exit 10 with a netlist, no netlist, an "IS MISSING" line and a device count one off either way all fail.
   * - 8
     - ``make`` ended with sign-off and ``make test`` ran the same sign-off after it, so CI would run sign-off twice, about 72 minutes on two cores.
     - minor
     - ``make build`` stops before sign-off, and ``make test`` runs the build, pytest and one sign-off. ``.ci/run`` calls only ``make test``.
     - The ``.ci/run`` log, which shows one ``signoff run``. The prediction check is not in ``make test`` yet, because it is not built.
   * - 9
     - At 1 Hz the differential loop gain is the open-loop gain times 1/2001, so ``dc_gain_db`` read from the loop bench is 66 dB low.
     - minor
     - ``dc_gain_db`` is T/beta with beta from the bench's capacitors at the reading frequency.
     - Not covered yet. It comes with the ``loop`` bench.
   * - 10
     - R_F is about 1e14 ohm with the junction areas that xschem and Magic write, and gmin at 1e-15 S still carries about 13 % of its conductance.
     - minor
     - R_F characterised on emitted and extracted netlists at each corner with the share of gmin, gmin set so that it carries under 1 %, and transient benches that start from the operating point.
     - Not covered yet. It comes with the feedback network.
   * - 11
     - A gm1 of 220 uS at 10 uA asks for a gm/ID of 22, and the replica's VDS offset with a CMFB1 offset leaves 4 uA of the 80 uA row in one sample.
     - minor
     - Budget from the tables (gm/ID 17 to 20), and the current row of the hand model includes the replica offset and a 3 sigma CMFB1 offset.
     - Yes for the budget, partly for the check. ``alpine size`` sizes from the gm/ID tables, and the hand model's current includes the replica's VDS offset and a 3 sigma CMFB1 offset on both second-stage sides. ``idd_ua`` against the hand model at ff with 30 samples comes with the ``ac`` bench.

Second review
-------------

A second review of the plan read the plan and the specification and raised four cases, without simulating them. We ran the shortest simulation that shows each where one could be run before the block exists. The device studies (``doc/studies/run.sh``, written up in "Device studies for the second plan review") also found a fifth case in the first stage. Each case that held for the plan is below. None of the blocks concerned is built yet, so each case is kept as a rule for its part, and the part's row in ``signoff/pending`` names it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 52

   * - #
     - Case
     - Status
     - Rule for the part, and where it is listed
   * - 1
     - The amplifier can stay off after power-up. With the inputs held near 0 V by the sensor's capacitors the pair is off, the folding sources lift both first-stage outputs to ``vdd``, the second stage turns off and R_F holds the inputs at the outputs' 0 V. Every transient bench starts from the operating point, so none sees it. This holds by the plan's own description; it cannot be simulated until the amplifier exists.
     - not built yet, still open
     - The suggested fix, a start-up device on the inputs, failed our review (below, A1 to A4). The rule for the amplifier is: no device connects an input to a supply, each input's total off current and off conductance stay under 10 % of R_F's at every corner and crossing, every op bench fails when ngspice falls back to a transient op, and a ``startup`` bench ramps ``vdd`` and ``ibias`` together from discharged nodes at every corner and reads the input and output error at a fixed time after release. An input stage that works down to 0 V of input common mode, which removes the stuck state, is weighed against a start-up circuit when the first stage is designed. Listed under ``chargeamp:spec:gain``.
   * - 2
     - The DAC cannot hold 0.80 V to 1.00 V, and no row sees it. Study 3 finds ``res_high_po`` within -17 % to +18 % over the resistor corners and temperature, so the untrimmed range runs from 0.60 V to 1.29 V. The locked ss and ff corners pair each resistor corner with the bias limit that cancels it and show at most +8 and -18 LSB. INL and DNL in LSB cannot see a scale error.
     - not built yet
     - The full scale is set by a named reference voltage across a ``res_high_po`` resistor of the same width and segment length as the output resistor. The rule states the reference's spread budget (a VGS or delta-VGS reference alone spreads by about 12 %, a fraction of ``vdd`` by 5 %). ``dac_static`` also prints the code 0 and code 63 voltages, and a row of our own holds them to a tolerance that includes the resistor ratio's mismatch (3 sigma 1.5 %) and the servo's offset, with mismatch samples, at ``at = {ibias_scale = [0.9, 1.1], temp = [-40, 85]}`` at each corner. The range is centred only after case 5 is settled. Listed under ``channel:dac:schematic`` and ``channel:stretch:dac_inl``.
   * - 3
     - The glitch row reads about 0 mV for any glitch, because a matched amplifier turns a ``vcm`` glitch into common mode only, and the row has no mismatch samples.
     - not built yet
     - Under ``signoff`` a run is one mismatch sample, so a seed loop inside the deck cannot work. The glitch figure gets a stretch row of our own with ``samples`` on the same figure. The figure is the peak of the differential output's change from its value just before the code step, in a fixed window, because the pair's offset alone (sigma 1.37 mV, 8 of 20 seeds over 1 mV) would otherwise fail the row with no glitch at all. The bench also prints the ``vcm`` glitch and the output common-mode peak. Listed under ``channel:stretch:dac_glitch``.
   * - 4
     - Headroom is required at the crossings, but the sizer has no tables there. Study 2 finds CMFB1's sense-pair tail at -0.05 V at ss, -40 C and 1.71 V with the plan's replica, against 0.15 V needed. Our review adds that the supply is not crossed either: ff at -40 C and 1.71 V gives -0.14 V and tt at -40 C and 1.71 V gives -0.17 V, while the locked ff corner at 1.89 V shows +0.003 V.
     - not built yet
     - The tables cover tt, ss and ff at -40 C, 27 C and 85 C, and the hand model applies the headroom constraint at 1.71 V and at 1.89 V on each. VDSAT is defined once, as the model's ``vdsat``, for the sizer and the bench. The schematic check runs the ``headroom`` bench at the same points and stops before layout below 50 mV. CMFB1's input level must be redesigned: lower-threshold sense devices alone still leave -0.11 V, and a shift of ``vref1`` alone cuts the second-stage current to 12 % to 22 % of its value. A ``pfet_01v8_lvt`` replica and second stage is the one option not yet ruled out, and it must show 50 mV at all 18 points before sizing. Listed under ``channel:sizer:gmid_tables`` and ``channel:sizer:optimizer``.
   * - 5
     - The input pair needs more gate-source voltage than the plan says. Study 1 gives 0.63 V to 0.75 V instead of 0.52 V, so at ``vcm`` = 0.80 V the tail sink is 23 mV to 72 mV short of VDSAT + 50 mV at every corner. The benches' ``vcm`` of ``vdd``/2 is 0.855 V at ss, where the margin is already -13 mV (85 C) and -27 mV (-40 C).
     - not built yet (the pair cell is drawn with ``nfet_01v8``, as its issue set)
     - The preferred fix is an ``nfet_01v8_lvt`` pair, which leaves +23 mV to +84 mV at 0.80 V, at the cost of an offset sigma of 1.76 mV against 1.37 mV and a redraw of the cell with the lvt layer. The benches' ``vcm`` must lie inside the range over which headroom is checked, or headroom is also checked at ``vdd``/2. The sizer decides between the lvt pair, a higher lowest ``vcm`` and a pair and sink sized together in weak inversion. Listed under ``channel:sizer:optimizer``.

Review of the rules
-------------------

The rules above change the plan, so a reviewer with no part in them got only the plan, the specification, the device studies and the proposed rules, and hunted for cases in which a rule fails or harms another row. The simulated figures come from ``doc/review/runall.sh`` (about 2.5 minutes, two ngspice runs at a time), whose decks are listed in "Review decks for the five proposed channel rules". The budget in C3, the swing in E2 to E4 and the mismatch in B4 were computed by hand from those results and the kit's matching constants. C1 rests on the text of ``signoff help spec``, since the reviewer ran no sign-off. The table gives the cases that changed a rule. Letters follow the cases above (A is case 1, B case 2, C case 3, D case 4, E case 5).

.. list-table::
   :header-rows: 1
   :widths: 5 50 9 36

   * - #
     - Failing case
     - Severity
     - Change to the rule
   * - A1
     - R_F saturates. It carries at most 6.9e-16 A at tt and 27 C, 2.9e-13 A at ss and 85 C and about 2e-20 A at -40 C. A minimum off switch on an input leaks about as much through its junctions, which moves the input 79 mV to 170 mV from the output's DC level.
     - serious
     - Off current and off conductance at each input under 10 % of R_F's, at every corner and crossing.
   * - A2
     - A device that pulls an input to a supply leaks 5.8 to 8500 times what R_F can carry, so the input drifts to that supply, which is the stuck state again.
     - serious
     - No device connects an input to a supply.
   * - A3
     - A PMOS switch with its gate at ``vdd`` leaks 130 to 2200 times R_F's current at -40 C. With its gate at ``vcm`` it conducts 47 to 170 times R_F's conductance and multiplies the pair's offset by as much at the output.
     - serious
     - No single switch met the budget at all five points. The first stage weighs an input stage that works at 0 V of input common mode.
   * - A4
     - With R_F's middle node floating, the op falls back to ngspice's transient op, which reports success with values up to seven orders of magnitude off.
     - serious
     - A bench fails when gmin or source stepping fails.
   * - A5, A6
     - The inputs cannot settle in a transient (R_F C_PZT is 9.7e3 s at tt and 2.6e8 s at ss and -40 C), and the ideal ``ibias`` source drives while ``vdd`` is still 0 V.
     - minor
     - Read the input error at a fixed time after release, ramp ``ibias`` with ``vdd`` and detect the stuck state itself, not the ramp.
   * - B1, B2
     - The channel has no voltage reference, and one made from ``ibias`` brings back its 10 %. An nfet VGS spreads by -11 % to +12 %, mostly at the crossings, which the locked corners do not reach.
     - serious
     - Name the reference and its spread, and cross temperature as well as bias in the row.
   * - B3, B4
     - A 0p35 against a 0p69 resistor moves 1.8 % between ss and ff devices, and matched resistors still differ by 3 sigma 1.5 %.
     - minor
     - Same width and segment length for both resistors, and a tolerance that includes mismatch.
   * - B5
     - Headroom over the DAC's worst-case range is infeasible with the drawn pair: -0.14 V at ss and -40 C.
     - serious
     - Settle case 5 first.
   * - C1
     - ``signoff`` keeps one mismatch sample a run, while plain ngspice redraws per seed, so a seed loop in the deck reads N copies under sign-off.
     - serious
     - A stretch row of our own with ``samples``.
   * - C2
     - The largest absolute differential peak includes the offset: 8 of 20 seeds exceed 1.0 mV with no glitch.
     - serious
     - Measure the change from the value before the step.
   * - C3, C4
     - 30 samples at three corners add about 9 minutes on two cores, and C_F mismatch alone converts too little of a glitch to read.
     - minor
     - 10 samples a corner, or 30 at tt, and the common-mode figures printed beside the differential one.
   * - D1
     - The worst CMFB1 points are at 1.71 V and -40 C, not at the crossings.
     - serious
     - Nine tables at both supplies.
   * - D2, D3
     - Lower-threshold sense devices still leave -0.11 V, and shifting ``vref1`` alone starves the second stage.
     - serious
     - Neither is a fix alone.
   * - D4, D5
     - A ``pfet_01v8_lvt`` replica is marginal at both ends (VSG 0.23 V at ff and 85 C), and the two definitions of VDSAT differ by 18 mV to 26 mV.
     - minor
     - 50 mV at all 18 points before sizing, and one definition of VDSAT.
   * - E1
     - ``vcm`` = ``vdd``/2 at ss is 0.855 V, where the drawn pair already misses its margin.
     - serious
     - Keep the benches' ``vcm`` inside the checked range.
   * - E2 to E4
     - The lvt pair closes the gap (+23 mV worst) and lowers the pair's charge noise from 2.8 fC to 0.72 fC. A lowest ``vcm`` of 0.90 V leaves 10 mV and costs 37 % of the upward swing, and weak inversion needs the sink to grow with the pair.
     - minor
     - The lvt pair is preferred, rechecked at the final DAC range.

The reviewer rejected rule A as first written and accepted B to E with the changes above. Two further points came out of the review. The drawn pair alone gives 2.8 fC of input charge noise from 100 Hz to 50 kHz against the 0.5 fC stretch row, so that row looks out of reach with ``nfet_01v8``. R_F reaches about 2e18 ohm at -40 C, where keeping gmin under 1 % of its conductance needs 4e-21 S, and no floating-node op converged reliably at any gmin tried.

Second round of the plan review
-------------------------------

The second round of "Design review of the channel plan" took the five cases above and the rules that answered them, and one fresh reviewer, who saw only the requirements, the plan and the earlier findings, worked the changed architecture with short ngspice runs at the nine process and temperature points. Its findings, and what covers each of them now:

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - A PMOS second stage puts the first-stage outputs near ``vdd`` minus 1.0 V, and CMFB1's NMOS sense tail goes negative at 1.71 V and -40 C. A ``pfet_01v8_lvt`` second stage moves 0.40 V over the corners and runs out of room at ff and 85 C.
     - serious
     - NMOS second stage (``nfet_01v8``), so the first-stage outputs sit one NMOS VGS above ``vss``. CMFB1 senses with ``pfet_01v8_lvt`` pairs on PMOS tails, ``vref1`` comes from an NMOS replica of the second stage, and CMFB2 senses with ``nfet_01v8_lvt`` pairs.
     - The sizer's headroom constraint at all 18 points, and the ``headroom`` bench on the schematic (``signoff sim signoff/chargeamp.toml headroom --schematic`` on commit c61066a: at least 81.1 mV at all 18 points). ``tests/test_chargeamp.py`` holds the hand model's least margin to the bench within 10 mV at ff, 85 C, 1.71 V and at ss, -40 C, 1.71 V. The row stays on the pending list until the layout exists.
   * - 13
     - The regular-threshold pair leaves its tail sink 23 mV to 72 mV short at ``vcm`` = 0.80 V.
     - serious
     - ``nfet_01v8_lvt`` input pair, with the tail sink's size left to the sizer under the headroom constraint.
     - The pair in ``designs/chargeamp.json`` and the redrawn ``inpair`` cell are ``nfet_01v8_lvt``, and ``inpair`` passes DRC and LVS in sign-off. The ``headroom`` bench at ``vcm`` = 0.80 V the tail sink keeps at least 123.8 mV, same run.
   * - 14
     - With the pair off at power-up, CMFB1 cannot pull the first-stage outputs down against the folding sources, because a cross-coupled amplifier with diode loads reaches only twice its balanced current, and the outputs fall to 0 V at all nine points.
     - serious
     - A start-up pair of ``nfet_01v8_lvt`` devices with its gates at ``vcm`` while ``rst`` is high shares the tail and keeps the output branches' current, and never touches an input.
     - The start-up pair, its switches and the reset path are in the schematic. ``tests/test_chargeamp.py`` runs the op with ``rst`` high and both inputs held at 0 V at tt, ss and ff against the hand model's reset operating point. On commit c61066a both outputs lie within 7 mV of ``vcm`` and the output branches carry 4.50 uA to 5.44 uA, as the hand model predicts. The ``startup`` bench and row come with the next issue and are on the pending list.
   * - 15
     - The half-width folding source carries 8.5 uA against the pair's 12 uA, so CMFB1 cuts M9 and M10 and the second stage starves; a Delta g_ds / gm1 estimate does not describe it.
     - minor
     - The hand model re-solves the operating point with the changed source and predicts PSRR from it, and the fault is simulated as it stands.
     - Partly. The hand model evaluates both folding sources and shares what they leave between M9 and M10 (``tests/test_model.py`` halves one source and checks the output branch's current against that split). The fault's patch, its PSRR prediction and the comparison with the patched netlist's op come with the layout.
   * - 16
     - The reset path's beta zero costs atan(fz / f_c) at the crossover: 21 degrees at R_rst = 100 Mohm with the ff plate.
     - minor
     - R_rst of at least 250 Mohm, and a row of our own, ``pm_reset``, of at least 45 degrees.
     - The sizer holds R_rst between 250 Mohm and 2 Gohm, with 20 % guard bands, at all nine process and temperature points (0.96 Gohm to 1.2 Gohm predicted in ``designs/chargeamp.json``; an op at tt in ``tests/test_chargeamp.py`` reads 0.87 Gohm against the 0.96 Gohm predicted there), and predicts the margin in reset. The ``loop`` bench in reset and the ``pm_reset`` row come with the next issue and are on the pending list.

Fourth round: guard bands of the sizer
--------------------------------------

The sizing flow's rule for guard bands (the plan's Sizing flow, step 6) was refined before it went into the sizer: the PSRR spread taken on the linear supply gain, and the bands of pm_dm and idd scaled by each trial's own model spread. One fresh reviewer, who saw only the requirements, the plan and the proposed rule, worked it against the first draw of 100 samples (seed 1224, on commit 8b725db) with short scripts and by hand. It ran no ngspice and read none of the project's code. Its findings and what answered them:

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - With the drawn PSRR band in place of the sizer's fixed 5 dB, the band falls to 0 (the hand model is 5.4 dB pessimistic at the draw's edge). A design where one offset dominates makes the model 1.3 dB optimistic, and a trial predicted at 60 dB then fails one of sign-off's 30 samples in about 8 % of draws.
     - serious
     - A drawn band replaces a fixed one only where it is greater, so PSRR keeps its 5 dB until a draw on the chosen design confirms more.
     - ``load_guard`` in the sizer; ``tests/test_guards.py`` (a smaller and a greater drawn band). The committed design predicts 67.3 dB to 69.5 dB, and its own draw's edge reads 73.0 dB at ff.
   * - 23
     - The pm_dm scale taken from one design's draw (1.05 to 1.13) under-covers another whose unmodelled spread is larger (1.25 on attempt 3a): the band then covers 2.95 sigma at ff, and a 30-sample estimate of the ratio can leave it at 2.3 sigma.
     - serious
     - Sigma at its upper 95 % confidence bound (1.134 times at 100 samples) in every band and scale; every chosen design gets a draw of 100 samples with new seeds, and its own scale must not exceed the one used. A 30-sample draw never sets a band.
     - ``alpine guards`` (``upper_bound``); the draw of seed 2412 on the committed design gave scales 1.26, 1.31 and 1.20 against 1.23, 1.28 and 1.20 used, and its own bands are met by the design's predictions (design note, Schematic check). The part of the spread that the model misses (about 1 degree on attempt 0) is not yet found.
   * - 24
     - pm_cmfb pools both CMFB loops, so its sigma is mostly the 7 degree gap between them: today it rejects good designs, and a design that closes the gap under-covers the higher-spread loop.
     - serious
     - Each loop gets its own band from its own line of each run and its own prediction, and the greater stands.
     - ``alpine guards``; ``tests/test_guards.py`` (either loop the worse).
   * - 25
     - Three attempts can go round in a circle when a later draw loosens the scale, and a design could be signed off on a band never checked on it.
     - serious
     - Bands only tighten in the sizer (the greater of fixed and drawn), and every attempt ends with a 100-sample draw on the design it chose, recorded in the design note.
     - Design note, Schematic check (attempts 3a and 3b, each with its draw).
   * - 26
     - Half the wiring allowance's net move can net helpful against harmful nets, and leaves out n-wells on signal nets and an uneven supply coupling that layout adds to PSRR.
     - minor
     - The allowance carries the n-wells on the outputs and the CMFB1 tails. The per-net split and the supply coupling wait for the first extraction, which replaces the allowance.
     - Open: the extraction's wiring file and an ``ac`` run on the extracted netlist.
   * - 27
     - The drawn gain band (0.02 dB to 0.04 dB) is harmless because the band does not hold the row; the C_F window after extraction and the open-loop gain at 100 dB at ss together can still take ss under 64.5 dB.
     - minor
     - The fixed 0.05 dB band stands; the window and the open-loop rule are for the trim after extraction.
     - Open: the window test and ``ac`` at ss on the extracted netlist.
   * - 28
     - A drawn band smaller than the fixed one ignores the estimate's own spread: 3.5 estimated sigma covers 3.1 true sigma.
     - minor
     - Sigma's upper confidence bound, as in 23.
     - ``tests/test_guards.py`` (hand calculation with the bound).
   * - 29
     - idd's scale of about 1.9 (2.1 with the bound) says the model misjudges the size of a contributor rather than missing one.
     - minor
     - The scale covers it for now; the per-branch currents of a draw are to find it.
     - Open.

Fifth round: blocks of the signal path
--------------------------------------

The layout choices for the first stage, CMFB1, reset and feedback blocks (the two-sided first stage, unmatched rows, the input pair placed whole, the feedback cell's plate, its nets kept apart and its two placements in the core) were reviewed by one fresh reviewer who saw only the requirements, the plan and the choices as stated, with the extracted figures of those blocks. The review was held after the blocks were drawn and had passed sign-off's DRC, LVS and extraction, not before. The reviewer read no layout code and no GDS. It ran Magic on the bare ``cap_mim_m3_1`` gencell and on plain metal squares, ngspice with the kit's n-well diode, and hand arithmetic from the design file. Its findings and what answered them:

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 30
     - About 2.2 fF of the 3.86 fF of extracted wiring between ``fb`` and ``in`` is an extraction artefact. Magic's rules do not let the capm plate shield the met4 contact from the met3 bottom plate: a plain met4 square of the contact's size over the same met3 with no capm extracts 2.19 fF. A trim that chases the extracted 5.71 fF would set the plate near 44.1 fF and the gain at ff near 67.77 dB in silicon, over the row, while the extracted benches read about 67.3 dB. The C_M plates carry the same artefact, about 0.25 pF each.
     - serious
     - The trim figure leaves out the plate's own ``fb``-to-``in`` coupling, taken from an extraction of the bare gencell at the same size. Whether sign-off's extracted netlist is corrected the same way is decided with the trim.
     - Partly. "Amplifier layout", Feedback capacitance, states the artefact beside the figures, and our own Magic run of the plain square reproduced 2.1882 fF. The trim and its correction belong to the next issue.
   * - 31
     - A trim window of 49.2 fF to 50.5 fF admits 49.2 fF, which gives 67.51 dB to 67.52 dB of ideal gain at ff.
     - minor
     - The window of the third round, 49.4 fF to 50.5 fF, holds.
     - Not yet: the window test comes with the trim in the next issue.
   * - 32
     - With XFBP right of the axis, its ``in`` pin is on the far side of the core from ``inn``, so both inputs cross the core, cross each other at the axis and pass the other cell's output.
     - minor
     - Each feedback cell sits on the half of the input it feeds (XFBN right as drawn, XFBP mirrored left), so the low-impedance outputs cross instead.
     - ``alpine/layout/core.py`` places them so, and ``tests/test_signal_blocks.py`` checks that the two placements' pins are mirror images and that each ``in`` pin is the outermost. The differential check of the crossings comes with the core's extraction.
   * - 33
     - Every pin is at a block's top edge, while CMFB1 and the bias block sit under the first stage, so about eight nets would detour past its 144 um.
     - minor
     - Pins at the edge that faces the partner block.
     - Not yet: listed in "Amplifier layout", Open points, for the core.
   * - 34
     - The input pair's met4 exits run across the first stage, so the core's horizontal met4 cannot pass that band.
     - minor
     - The core treats the band as a met4 blockage.
     - Not yet: listed in "Amplifier layout", Open points.
   * - 35
     - Stage1, both feedback cells and both C_M plates already take about 22300 um2 before the other blocks and the wiring.
     - minor
     - Estimate the core's outline before assembly.
     - The seven blocks add up to 25284 um2 ("Amplifier layout", Blocks drawn), against the area row's 50000 um2. The core's outline comes with the next issue.
   * - 36
     - The rf n-well leaks to the substrate through a diode that no netlist holds. For a 50 um2 island the reviewer's ngspice run gives 6.2e-13 A at 85 C and puts the input about 26 mV below the output, with no row failing.
     - minor
     - Keep the rf island small and note the limit.
     - Listed in "Amplifier layout", Open points. Not simulated on the amplifier.

The reviewer found the symmetry scheme of the first stage sound (the pairs' wiring agrees within 0.17 fF, and a remaining fF of unmatched supply coupling costs far less than the PSRR row), as well as the wiring that the first stage adds at ``fp`` (about 0.26 degrees of margin by hand), the pair's rings, the sense pairs of CMFB1 in their own tail wells, the unmatched rows of the reset block, and the wells and plate sense of the feedback cell.

The plan's fourth round: reset release, output common mode, MIM extraction, core area
--------------------------------------------------------------------------------------

The plan's own fourth review round found five serious faults in the reset release, the core's assembly and the budget. They keep the plan's numbers here. Each is answered in the plan, and this table says what covers each in the project now.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - A start-up fault patched only in the emitter leaves the layout's clean start-up in the copy, so once the rows run on the extracted core all 90 ``release`` runs read clean and the fault is never caught.
     - serious
     - The patch changes what both the emitter and the layout generator read.
     - ``tests/faults/startup_at_vcm.patch`` patches the design file, which both read, after sizing (generated by ``tests/faults/startup_at_vcm.py``, which ``tests/test_faults.py`` holds to the committed design). Its ``[[fault]]`` runs the ``release`` bench on the copy's schematic at tt on sign-off's first three samples (finding 26), and the bench refuses every run, because the reset path opens 1 us after ``rst`` falls. With the row's 30 samples at tt, the copy's outputs had moved 31 mV to 996 mV at the read (``signoff sim ... release --schematic --corner tt`` on a patched copy of commit e426ceb). The layout half is exercised once the core is drawn.
   * - 23
     - A layout fault whose build remakes only the GDS leaves the clean extracted netlist in the copy, and a C_M removed from the layout alone no longer matches the schematic, so sign-off refuses the copy.
     - serious
     - One make rule from GDS to the corrected netlist for every layout fault's build, a correction that accepts a design without a plate, and ``cm_removed`` in the emitter and the layout generator together.
     - Not yet. The core and its extraction come with the next issue, ``cm_removed`` after that.
   * - 24
     - The sequenced release held the reset path for 5 R_rst C_PZT (0.2 s), while an offset step with the reset path closed decays with R_rst C_F (18 us to 27 us), and a single ``rst`` pin cannot time the hold across corners.
     - serious (for that option)
     - The plan states the hold from R_rst C_F and a second control pin for a sequence.
     - Superseded. The sixth round below found that an abrupt turn-off latches the amplifier whatever the hold, and the release is now self-timed on the one ``rst`` pin: the reset path opens only after ``su`` has ramped past a detector's level, at least ten R_rst C_F after the start-up pair is off at every point of the hand model ("Charge amplifier at transistor level", Release). The ``release`` bench and row and ``tests/test_release.py`` cover it.
   * - 25
     - The drawn parts come to about 33000 um2 and the Core section's stacking to about 60000 um2, over the 50000 um2 row, while the plan still counted 2500 um2 for both C_M.
     - serious
     - The sizer's area model is calibrated against the drawn blocks and holds the packed core to 45000 um2.
     - ``alpine/size/area.py`` plans each block as the layout generator does and packs the core; ``tests/test_area.py`` holds each estimate to sign-off's drawn area. The 45000 um2 proved out of reach together with a working state of the outputs' common mode, so the sizer weighs it in its objective and ``chargeamp:spec:area`` stays pending with the packed figure ("Charge amplifier at transistor level", Area and Attempts).
   * - 26
     - The ``release`` row and a row-form fault add 180 transients to a CI that takes 20 to 22 minutes on two cores.
     - serious
     - Each ``release`` run starts at the reset op and stays short; its cost is measured before the row goes in.
     - The ``release`` run reads 7 ms after ``rst`` falls with a 10 us step limit. The row's 93 runs cost about 13.6 core-minutes, so the ``startup_at_vcm`` fault is a command fault that runs the bench at tt on three samples (about 0.5 core-minutes) instead of the row's 90 runs. The steps' costs are in "Amplifier layout", Cost in CI, and the whole ``.ci/run`` on two cores in the closing record of this issue.

Sixth round: the release of the start-up pair
---------------------------------------------

The release was changed twice. Before each change went in, one fresh reviewer who saw only the requirements, the plan and the proposal worked concrete cases with short ngspice runs on copies of the schematic and reported findings. The first pass took a sequenced release with a second control pin ``start`` and a ramp of ``su`` (findings 37 to 48, numbered 27 to 38 in the reviewer's report). The second pass took the self-timed release on the one ``rst`` pin that answered it (findings 49 to 57, numbered 39 to 47 there). Runs of the reviewers' own are marked run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 37
     - With two pins, ``rst`` low while ``start`` is high turns on the transmission gate and the clamp together and shorts ``vcm`` to ``vss`` (0.39 mA to 0.80 mA; with a DAC-like source ``vcm`` falls to 7 mV and the amplifier latches). Run.
     - serious
     - No second pin: the self-timed release orders the two steps inside the cell.
     - The design (no ``start`` port). No test needed for a port that does not exist.
   * - 38
     - A second pin needs a minimum width after power-up: with ``start`` falling 5 ms after ``vdd``, the inputs were still at 6 mV and the amplifier latched. Run.
     - serious
     - No second pin; the start-up pair stays on for as long as ``rst`` is high, as before.
     - The ``startup`` row (``rst`` held 8 s).
   * - 39
     - The ``release`` row cannot see the ramp: without a ramp capacitor the outputs swing up to 1.22 V and the row still passes. Run.
     - serious
     - Bound the slope by a latch study and print the excursion.
     - The latch study ("Charge amplifier at transistor level", Latch study) sets the rule of at most 700 V/s, which ``alpine size`` refuses to break; the bench prints ``ramp_peak_mv``, ``lowest_output_v`` and ``highest_output_v``; ``tests/test_release.py`` holds the schematic's slope at tt to the hand model within 30 %. A fault without CS is not planted; its ramp would stay under the fastest ramp that latched no sample, so the row would pass it.
   * - 40
     - The excursion has a long tail across mismatch (worst 0.65 V to 1.09 V at 30 samples a corner), and the margin to the latch is unknown. Run.
     - serious
     - A latch study of at least 100 samples; the slope a factor of 4 below the fastest ramp that latched none.
     - The latch study: at ss and 85 C none of 100 samples latched at 2.85 V/ms, 11 did at 8.55 V/ms, so the rule is 700 V/s.
   * - 41
     - The ramp started with a drop of 3.9 mV in 20 us, charge shared from the sink's inner nodes. Run.
     - minor
     - Keep the sink running into ``vcm`` while ``rst`` is high.
     - MSV does so; MSR is one finger, with no inner node.
   * - 42
     - With two pins, ``rst`` falling sooner than the hold after ``start`` steps the outputs by 85 mV. Run.
     - minor
     - Keep the reset path closed until ``su`` has passed a level.
     - The detector MSN and ``hold``; the ``release`` bench reads the time the path opened and refuses a run whose path had not opened 25 us before the read.
   * - 43
     - MS3 at L = 0.15 um leaks 29 pA to 43 pA into ``su`` at ff and 85 C, which speeds the ramp. Run.
     - minor
     - A long clamp, or its leakage in the hand model.
     - MS3 is 4 um long, and the hand model adds its leakage from the tables.
   * - 44
     - The hold was taken at nine process and temperature points only.
     - minor
     - Take the delay over the 18 headroom points at every ``vcm`` level.
     - ``alpine/model/release.py`` does, at 75 points. The ``ibias`` crossings and the mirror's mismatch are not taken; the stated delay carries a margin of 1.5.
   * - 45
     - Cost: a run of the proposal took 9 s to 11 s on two cores. Run.
     - minor
     - State the step limit and measure the row's cost.
     - The bench's step limit is 10 us (a 2 us limit costs 1.6 times the run time at tt). The cost of CI is measured.
   * - 46
     - An op with the reset path held and the start-up pair off finds a saddle at 0.595 V. Run.
     - minor
     - The bench starts from the op with ``rst`` high and simulates the ramp.
     - The ``release`` bench.
   * - 47
     - The evidence for the rejected options did not all reproduce.
     - minor
     - Quote reproducible cases.
     - The design note quotes the latch study's 100 samples a point and the reviewers' runs; the decks stay outside the repository, and the note says so.
   * - 48
     - A self-timed release on one pin would be simpler.
     - minor
     - Prototype it.
     - Adopted. The second pass below took it as its proposal.
   * - 49
     - At -40 C with ``vcm`` at 0.80 V the reset replica has no headroom (``rr`` at 0 mV to 2 mV), so R_rst rises to 1.1 Gohm to 1.8 Gohm and ten R_rst C_F to about 1 ms, while the detector opens the path 0.30 ms to 0.54 ms after the pair is off. At ss, -40 C, 1.71 V, ibias 1.1, 4 of 40 samples read 90 mV to 193 mV. A ``pfet_01v8_lvt`` stack and replica keep R_rst at 0.19 Gohm to 0.40 Gohm and brought the worst to 28 mV. Run.
     - serious
     - Keep ``rr`` above ``vss`` at every corner and crossing, with the replica in the headroom row.
     - Not mended. The hand model takes R_rst at ``vcm`` from the replica as a diode and does not see the collapse. It stands in the pending reason of the corner crossings, with the fix named.
   * - 50
     - A short ``rst`` pulse after the release, or during the ramp, turns the start-up pair on within nanoseconds while the reset path is open, the outputs rail, the stack's junction drains the inputs, and after the next release the amplifier sits at ``vss`` (2 of 4 tt samples with a 100 ns pulse). Run.
     - serious
     - A current-limited rise of ``su`` after the reset path has closed, and a minimum ``rst`` high time.
     - The minimum high time is stated: every assertion of ``rst`` lasts as long as the power-up reset of 8 s ("Charge amplifier at transistor level", Start-up and reset). The soft rise is not built.
   * - 51
     - The ``release`` row runs only at ``vdd``/2 at its three corners, where any opening after the pair is off passes. Run.
     - serious
     - Print the start-up pair's state at the opening; run the cold crossings with mismatch.
     - The bench prints ``su_at_opening_v``, to set beside the pair's off level in the release table. The crossings with mismatch belong to the corner crossing study, which runs again on the extracted core.
   * - 52
     - With a 10 us step limit the solver can flip the detector's latch during a fast swing and open the path 11 us to 18 us after ``rst`` falls. Run.
     - minor
     - A 1 us limit, or a refusal of an early opening.
     - The bench refuses an opening sooner than half the hand model's shortest delay.
   * - 53
     - The ``startup`` row still reads 1 ms after ``rst`` falls, which is now before the reset path opens (0.98 ms to 2.79 ms). Run.
     - serious
     - Read 1 ms after the path opens.
     - Not changed, because the row is held as it was defined. The ``release`` row reads after the opening at the three corners with mismatch.
   * - 54
     - The hand model's ramp is off the schematic's: 229 V/s to 427 V/s against 240 V/s to 310 V/s. Run.
     - minor
     - Check the slope and the gap against the schematic.
     - ``tests/test_release.py`` holds the slope and the delay at tt within 30 %; the other points are not checked.
   * - 55
     - The excursion reaches 1.28 V differential at ff, with one output at 0.28 V, and nothing bounds it. Run.
     - minor
     - Print the outputs' extremes during the ramp.
     - The bench prints ``lowest_output_v`` and ``highest_output_v``.
   * - 56
     - The ``ac`` bench's op with ``rst`` low lands at ``vss`` at ff with the new cell, whose nodes have no seed. Run.
     - minor
     - Seed the reset cell's released state.
     - Every bench seeds ``su`` and ``sdet`` at their reset levels for the op with ``rst`` high and at their released levels for the op with ``rst`` low, and CMFB1's and CMFB2's tails and sense diodes at the hand model's levels (``alpine/bench/common.py``). ``hold`` is left to the solver, because its released level kept the op with ``rst`` high from converging at tt, -40 C and 1.89 V in the ``startup`` bench.
   * - 57
     - A fixed start-up gate level below ``vcm`` serves neither end. Run.
     - minor
     - Record it as the reason for the ramp.
     - "Charge amplifier at transistor level", Release.
