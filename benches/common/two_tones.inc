* ======================================================================================================================
* two_tones.inc: the input-impedance and CMRR stimulus (electrode and zin_low decks)
* ======================================================================================================================
* kedra at the corner's supply, 200 nA IBIAS, 2 pF loads, timed clocks through standard-cell inverters
* (supply_clocks.inc; each input through its 1 kohm). The includer sets rextra, the source resistance added to that
* 1 kohm in each input, and bst, the level on BST. Two tones at once, both coherent over periods 61 to 100:
*   differential  1 mV peak at 2 kHz (the gain bench's tone), at the source, ahead of both resistances
*   common mode  10 mV peak at 1 kHz, on the vdd/2 common mode
.include supply_clocks.inc
.param vincm={vdd/2}
VCMT cmt  0   DC {vincm} SIN({vincm} 10m 1k)
VINP elp  cmt DC 0 SIN(0 0.5m 2k)
VINN eln  cmt DC 0 SIN(0 -0.5m 2k)
RXP  elp  srcp {rextra}
RXN  eln  srcn {rextra}
VBST bstl 0 PWL(0 0 1u {bst})
XDUT vdd 0 inp inn outp outn ibias ph1 ph2 rrlp pre fs bstl 0 kedra
CLP  outp 0 2p
CLN  outn 0 2p
