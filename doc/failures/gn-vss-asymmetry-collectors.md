# Step 4's redraw: GN's loads to VSS and to C_D's plates unequal on the two sides

- **What failed.** layout/coupling.py on the first extraction of the step-4 core (`signoff extract
  signoff/kedra_core.toml kedra_core`): GNP 192.5 fF to VSS, GNN 203.0, 10.4 apart against the goal of 3 (step 3's
  drawing: 152.1 and 153.9). With C_D's collectors moved right of GNN's, VSS agreed (1.4 apart) but GNN had 15.0 fF
  to DP and DN together and GNP 8.5 (DP 5.4 fF to GNN): D sits at VCM, an AC ground like VSS, so the loads still
  differed by 6.6 fF. The same runs had ZP 21.6 and ZN 17.4 fF to VSS (4.1 apart).
- **Cause.** Each GN net's TopMetal1 collector runs the array's height: its load depends on its neighbours. C_D's
  two Metal5 collectors first stood between the ring and GNP's collector, which moved that collector 4 um away from
  the ring (VSS); in step 3 it ran 1.4 um from the ring and that load balanced GNN's strips, which run further right.
  Placed right of GNN's collector, C_D's collectors coupled to GNN's alone, the nearer one (DP) across the sides.
  For Z: ZP's collector ran beside a VSS strip and ZN's on the outside with no neighbour.
- **Fix.** The order GNP's collector, DP's, DN's, GNN's: each GN collector beside its own side's C_D plate, nested
  P..N; GNP's collector 2.0 um from the ring's MIM edge, set by extraction (1.75 um: 1.1 fF apart, 2.5 um: 3.6). A
  VSS strip outside ZN as there is one outside ZP. Then GNP 201.6 and GNN 202.4 fF to VSS (0.8 apart), 13.6 and
  13.7 fF to their own C_D plates and 1.6 and 1.8 across, ZP 21.4 and ZN 23.9 to VSS (2.5 apart); GNP to GNN fell
  from 101.3 to 94.9 fF (the D collectors between them). Every clock within 0.23 fF between the members of each pair.
