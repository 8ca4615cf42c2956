* ======================================================================================================================
* supply_clocks.inc: supply, bias, inputs and timed clocks of the chop and settle decks
* ======================================================================================================================
* Solver settings of the chopped decks (each deck's .options and tran line): trap at reltol 1e-3 (chgtol 1e-13 on
* chop, gain and settle), a 1 us maximum step on chop, gain, settle and electrode since step 5 (0.5 us on zin_low;
* breakpoints at every clock edge keep the edges resolved; each deck's comment has its before and after); against
* reltol 1e-4 and 0.2 us, a chop run at tt moved offset_uv by 0.005 uV and ripple_uv from 3.0 to 4.6 uV (pessimistic)
* in the first cut; the supply's start-up breakpoints (supply.inc) let trap start (doc/design-note.md, "Simulation
* time").
.include supply.inc
.include timed_clocks.inc
.include clock_drivers.inc
