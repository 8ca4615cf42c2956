* ======================================================================================================================
* supply_clocks.inc: supply, bias, inputs and timed clocks of the chop and settle decks
* ======================================================================================================================
* Solver settings of the chopped decks (each deck's .options): chop trap (chgtol 1e-13), gain trap, settle and zin_cmrr gear,
* all at reltol 1e-3 with a 0.5 us maximum step (breakpoints at every clock edge keep the edges resolved); against
* reltol 1e-4 and 0.2 us, a chop run at tt moved offset_uv by 0.005 uV and ripple_uv from 3.0 to 4.6 uV (pessimistic)
* in the first cut; the supply's start-up breakpoints (supply.inc) let trap start (doc/design-note.md, "Simulation
* time").
.include supply.inc
.include timed_clocks.inc
.include clock_drivers.inc
