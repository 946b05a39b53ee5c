Runs from a fresh clone
=======================

Every Makefile target that simulates builds what its configuration names before the
first bench: cal_sar's library for d_cosim (``build/cosim``), the Python environment
(``build/venv``) and lna_core's GDS (``build/layout/lna_core.gds``), which signoff
extracts, capacitance only, for every bench of the whole circuit. A clone with nothing
built therefore runs ``make typ`` and ``make cal`` to their figures with no other step.
The GDS is a file target, so it is rebuilt only when something under ``layout/`` or a
circuit in ``circuits/`` changes.

We checked both targets on fresh clones of branch ``bench`` with an empty home folder,
one clone a target, each at the commit given below:

::

    git clone /work/wt-bench /tmp/fresh-bench
    cd /tmp/fresh-bench
    HOME=$(mktemp -d) make typ      # or make cal

The figures are from the whole circuit at tt with lna_core extracted from the GDS built
in the clone and bias_dac, comparator and level_shifter as schematic. Each comes from
the run that the target makes (``signoff sim signoff/tonic_dband.toml sparam --corner
tt`` and ``signoff sim signoff/tonic_dband.toml startup --corner tt --samples 0``, with
their runs in ``build/signoff/tonic_dband.sim.sparam`` and
``build/signoff/tonic_dband.sim.startup``). The wall time counts the whole target,
including the builds of the library, the environment and the GDS, which took about
50 s of it.

.. list-table::
   :header-rows: 1
   :widths: 12 12 56 20

   * - Target
     - Commit
     - Figures at tt
     - Wall time
   * - ``make typ``
     - b29b3d8
     - code 33, 25 clocks, least S21 from 130 to 150 GHz 18.10 dB, greatest S11
       -13.91 dB, noise figure at 140 GHz 7.59 dB, least mu 1.0144, no interstage
       encirclement, power 26.96 mW
     - 161 s
   * - ``make cal``
     - 4646528
     - code 33, CAL_DONE after 25 clocks, worst stage current error 0.143%, power
       26.96 mW, gain at 140 GHz 20.47 dB
     - 105 s

``make corners`` was not run from a fresh clone. It depends on the same three builds as
the targets above, and its first step is the sparam bench at each corner.
