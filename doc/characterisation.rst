Characterisation
================

The characteriser is not written yet, and this note sets the rules that it,
the benches and the Liberty writer will follow. The rules come from the
Characterisation section of the Asdec architecture plan, with the fixes of
the design review of the plan and of the second review's cases S1 and S2. The
Design review note lists all of them.

Runs
----

Every simulation is ngspice 45 with the kit's models, on the netlist that
``signoff extract`` writes for the cell. We give each run its own folder under
``build/char`` and one ngspice process with one thread. A worker pool no wider
than the machine's cores runs them side by side, so that runs never share
files or threads.

Each run sets ``PDK=ihp-sg13g2`` for the kit's ``.spiceinit``, because the
machine's default for that variable names another kit.

Corners
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - Temperature
     - Where
   * - typ_1p20V_25C
     - tt (mos_tt)
     - 1.20 V
     - 25 C
     - CI
   * - slow_1p08V_125C
     - ss (mos_ss)
     - 1.08 V
     - 125 C
     - CI
   * - fast_1p32V_125C
     - ff (mos_ff)
     - 1.32 V
     - 125 C
     - ``make corners``, hot, worst leakage
   * - fast_1p32V_m40C
     - ff (mos_ff)
     - 1.32 V
     - -40 C
     - ``make corners``, cold, the kit's fast library

Liberty is written at the two CI corners only. No corner runs the slow process
cold. The pass-transistor demux's high level falls under its 0.55 VDD margin
there (0.528 VDD at ss and -40 C in the design review of the plan), so that
margin is claimed for the corners above and no others.

Leakage
-------

Standby leakage of an input state is the current drawn from VDD plus the
current drawn from the inputs that are held high. Current that flows into an
input held low is never subtracted, because that current was drawn from VDD or
from a high input first, and a net sum would cancel it (Design review note,
case S1). The leakage bench and the Liberty leakage values use this one
definition.

We measure each state two ways.

- A DC operating point of the state.
- A transient that enters the state from the previous state of the sequence
  and holds it 200 us at typ and slow and 2 ms at the cold corner. The result
  is the average over the last half of the hold. The transient never starts
  from the operating point, which would make the two results agree by
  construction.

Both use abstol = 1e-15 A. A run fails when the last-half and last-quarter
averages of a hold differ by more than 1%, because the state has then not
settled. It also fails when the DC and transient results of any state differ by
more than 5% at a CI corner (design review of the plan, finding R3).

Average power
-------------

Average power is the energy drawn from every supply of the bench, the slice's
VDD and the input buffers' VDD, less the energy of the same bench with the
slice removed, over the sequence's duration. Pass-transistor slices charge
their outputs through their inputs, and the slice's VDD alone shows only about
half of their energy (design review of the plan, finding R2).

Pass paths
----------

NLDM gives each pin one capacitance, so the cell that drives the propagate
input of a DVL or TGL gate, or a data input of asdec_mux2_tg, never sees the
load that hangs behind the conducting pass device. That is a limit of these
views. We bound it in two ways (Design review note, case S2).

- Every output reached through a pass path carries a small max_capacitance in
  Liberty.
- A propagate pin's capacitance is measured with that load attached to the
  output and the pass path on.

Neither ``signoff``'s straight-ramp re-simulation nor the rings, which load
each output with a single inverter, show the hidden load, so these two rules
are the only guard against it.
