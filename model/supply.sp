* ======================================================================================================
* supply.sp: each die's supply from its bumps to a lane's cells (bench fixture)
* ======================================================================================================
* One die's supply as the lane decks build it: the ideal source at the interposer's supply plane, then
*   die_supply: the bundle's bumps (R, L) to the die node, with the bundle's on-die decoupling (C and its ESR);
*   lane_grid:  one lane's own grid branch from the die node to its cells' vdd, with the lane's local decap.
* The die node serves the bundle of nine lanes (eight and the spare); each simulated lane attaches through its own
* lane_grid, the victim alone or with its two neighbours, so the decks compare like with like. The six to eight
* lanes not simulated draw no current here: their DC current, about 3 mA a lane, would lower the die node by
* at most 8 x 3 mA x 12.5 mohm = 0.3 mV, and their ripple is not modelled.
* vss is ideal: node 0 is also the channel's return (its ground lines stitched to the plane), so the loop's R
* and L of a vdd-vss bump pair sit in the vdd branch. Bump R and L are the interposer's (fixed over corners, as
* the channel's lines); the on-die grid scales with rfac and the decaps with cfac.

* --- the bundle's bumps and decoupling ---------------------------------------------------------------
.subckt die_supply src die
* 4 vdd and 4 vss micro-bumps for nine lanes (45 um pitch, beside the bundle's 27 signal bumps); a bump with its
* via and landing 25 mohm, a vdd-vss pair's loop 50 mohm, four pairs in parallel
Rbump src b1 12.5m
* a pair's loop 100 pH (the bumps, the interposer's vias and the plane's spreading to the pair), four in parallel
Lbump b1 die 25p
* 200 pF of MOS decap for the bundle: about 20,000 um2 at 10 fF/um2 of cell area, 156 um (nine lanes) by 130 um
* beside the lanes; with Lbump it resonates at 2.25 GHz (Q 5.7, peak 2 ohm)
Cdie die d1 {200p*cfac}
* the decap field's series R: its gates' channels and the grid across the field, tau 10 ps
Resr_die d1 0 {50m*rfac}
.ends die_supply

* --- one lane's own grid ----------------------------------------------------------------------------
.subckt lane_grid die vdd
* M1-M4 stripes and vias from the bundle's top-metal rails to one lane's cells: 1 ohm, 3 mV at a transmitter's
* 3 mA (0.4 % of 0.7 V), within a 1 % static drop
Rgrid die vdd {1*rfac}
* 10 pF of MOS decap in the lane's own whitespace (about 1,000 um2), so a cell's switching charge comes from
* beside it; the grid and this decap filter the die node above 16 GHz
Clocal vdd l1 {10p*cfac}
* its gates' channels and the local grid, tau 5 ps
Resr_local l1 0 {0.5*rfac}
.ends lane_grid
