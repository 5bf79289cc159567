Design review
=============

The plan was reviewed twice before design work. The first round's findings (R1 to R9) and the test or
run that covers each are kept, with their status, in the project's review table (Review table, in the
docs). This page keeps the second round: cases found by reading the plan and the specification, each
checked here against the design as it now stands.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Case
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
   * - S1
     - Training files each monitor sample under the symbol sent, but the received 16-symbol word can
       arrive at any of 16 offsets. Three symbols late, every level mean lands near Vref and H and L
       are placed almost on M, while no flag is raised.
     - High
     - The sequencer gets a word-alignment state ahead of the level scan: it finds the offset from a
       marker of levels 0 and 3 on M decisions alone and flags a failure. The logic is not built yet.
     - Logic bench at all 16 offsets (pending with the logic).
   * - S2
     - The driver's VDDQ current is 0, 2.7, 3.9 and 3.5 mA at levels 0 to 3, so eight pins stepping
       together move the shared VDDQ by about 25 mV, over the 20 mV budget, while a bench whose
       neighbours draw a levelled current hides it.
     - High
     - The lane's neighbours draw the unlevelled current of a driver (switched conductances from the
       same package network), so the lane shows the bounce of eight unlevelled pins. A levelling leg
       in the driver is not built yet.
     - Lane bench: each end's VDDQ bounce and the pad-referred supply term.
   * - S3
     - At ss the tap-1 loop (arbiter, SR latch, select driver, tap-1 stage, setup) sums to about
       87 ps against an 83.3 ps UI.
     - High
     - The arbiter's grants drive the tap-1 selects directly, and the SR latch serves only tap 2 and
       retiming. The arbiter resets when its inputs fall, which the stretched launch pulse delays past
       the other phase's tap-1 window.
     - Tap bench: loop time and setup margin at ss.
   * - S4
     - The trim row can pass at half an LSB with the pad at Vref while H and L, placed by an untrimmed
       coarse delay, miss their voltages by up to 13 mV.
     - Medium
     - The coarse step is held to 6 mV or less at the pad, as the trim step is, because the
       converter's gain changes across the range; the lane's code finder measures each H and L
       threshold at the pad at a coarse code near its target and takes that line's own step.
     - Lane bench threshold scans; the pad-level trim bench over seeds is pending.
