Runs from a fresh clone
=======================

Every Makefile target that simulates builds what its configuration names before the
first bench: cal_sar's library for d_cosim (``build/cosim``), the Python environment
(``build/venv``) and lna_core's GDS (``build/layout/lna_core.gds``), which signoff
extracts, capacitance only, for every bench of the whole circuit. A clone with nothing
built therefore runs ``make typ`` and ``make cal`` to their figures with no other step.
The GDS is a file target, so it is rebuilt only when something under ``layout/`` or a
circuit in ``circuits/`` changes.

We ran all three targets in one fresh clone of main at commit be2cc0a, with
``../shared`` beside it, an empty home folder and nothing built, one after the other:

::

    git clone MAIN fresh && cd fresh
    export HOME=$(mktemp -d)
    make typ
    make cal
    make corners JOBS=6

Every figure is from the whole circuit with lna_core extracted from the GDS built in
the clone and bias_dac, comparator and level_shifter as schematic, after calibration.
``make typ`` runs ``signoff sim signoff/tonic_dband.toml sparam --corner tt`` and ``make
cal`` the start-up bench at tt (their runs are under ``build/signoff/tonic_dband.sim.*``).
The wall times count the whole target, and typ's includes the builds of the library,
the environment and the GDS, which took about 50 s of it.

.. list-table::
   :header-rows: 1
   :widths: 14 66 20

   * - Target
     - Figures
     - Wall time
   * - ``make typ``
     - code 33, 25 clocks, least S21 from 130 to 150 GHz 18.12 dB, greatest S11
       -16.87 dB, noise figure at 140 GHz 7.87 dB, least mu 1.0516, no interstage
       encirclement, power 26.96 mW
     - 148 s
   * - ``make cal``
     - code 33, CAL_DONE after 25 clocks, worst stage current error 0.143%, power
       26.96 mW, gain at 140 GHz 20.14 dB
     - 87 s
   * - ``make corners``
     - sparam at tt, slow_cold and fast_hot (least S21 18.12, 13.62 and 22.03 dB);
       the start-up bench over 10 mismatch samples at tt and fast_hot (worst 12.13% and
       13.64%, both sample 2); the mismatch bench over 40 samples (mean + 3 sigma
       10.83% and 12.22%, ``doc/mismatch_results.rst``); the model at every corner
       (S21 at 140 GHz 20.28, 16.39 and 23.47 dB) and its three Touchstone files in
       ``build/touchstone``
     - 1641 s

``make corners`` prints "Error 1 (ignored)" after the sparam and start-up steps,
because signoff sim ends with status 1 when a row misses (s21 at slow_cold and
bias_mismatch in sample 2). That is a result here, so the target goes on, and the
mismatch statistics and the Touchstone copies, which fail when a run left no figures,
ran to the end.

Before the open stubs at the collector shorts, ``make typ`` and ``make cal`` were run
the same way at commits b29b3d8 and 4646528 and gave 18.10 dB, 7.59 dB, mu 1.0144 and
20.47 dB for the same figures.
