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
     - Partly. The ``inpair`` cell is the NMOS pair (``designs/inpair.json``, ``netlist/inpair.spice``). The ``headroom`` bench does not exist yet. A device-level study (``doc/studies/README.md``) already finds less tail headroom than the plan assumes, see the second review below.
   * - 2
     - The MIM corners move a 50 fF C_F to 57.9 fF (ss) and 42.8 fF (ff), so the gain reads 64.75 dB and 67.37 dB with ideal loop gain, and 95 dB of open-loop gain at ss gives 64.44 dB.
     - serious
     - C_F as one square plate, corner area capacitance and dw in the hand model, open-loop gain of at least 100 dB at ss as a sizing constraint, one trim after the first extraction, symmetric feedback crossings.
     - Not covered yet. The hand model and the ``ac`` bench come with the sizer and the amplifier.
   * - 3
     - Multi-finger instances bin on their total width in ngspice while Magic extracts each finger, so a 20 x 1 um ``pfet_01v8`` instance carries 0.63 times the current of twenty 1 um devices, and a 1:10 mirror gave 15.85 uA emitted against 19.88 uA extracted.
     - serious
     - Every transistor is emitted as repeated ``nf=1`` instances of the finger width, and the design file keeps finger width, finger count and L.
     - ``tests/test_binning.py``: a 10-finger device and a 1:10 mirror, emitted against ``signoff extract``, within 1 %. ``tests/test_netlist.py`` checks that every netlisted device is ``nf=1`` with no ``m=``.
   * - 4
     - PSRR is invisible before sign-off, because a symmetric schematic has no differential response to ``vdd`` and reads about 306 dB for any sizing.
     - serious
     - A hand-model PSRR term with 3 sigma offsets from fitted Pelgrom coefficients, and a schematic ``ac`` run with 30 samples at each corner in the sizer's check.
     - Not covered yet. It comes with the mismatch fit, the hand model and the ``ac`` bench.
   * - 5
     - The Miller-factor fault reaches the prediction check only through a re-size, under which no trial is feasible, so the build stops or the check reads the clean predictions.
     - serious
     - ``alpine predict`` re-evaluates the hand model on the fixed sizes, ``pm_cm`` comes from the two-pole transfer function with C_MIN at ``cm1g``, and "no feasible trial" is its own exit.
     - Not covered yet. It comes with the prediction check, and the fault entry comes with it.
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
     - Partly. The input pair is sized at 12 uA a side for a gm/ID near 17 from a short sweep (``alpine size-inpair``). The tables and the hand model are not built yet.
