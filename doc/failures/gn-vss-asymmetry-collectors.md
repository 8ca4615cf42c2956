# Step 4's redraw: GNP and GNN 10 fF apart to VSS once C_D's collectors moved GNP's away from the ring

- **What failed.** layout/coupling.py on the first extraction of the step-4 core (`signoff extract
  signoff/kedra_core.toml kedra_core`): GNP 192.5 fF to VSS, GNN 203.0, 10.4 apart against the goal of 3 (step 3's
  drawing: 152.1 and 153.9). The same run had ZP 21.6 and ZN 17.4 fF to VSS (4.1 apart).
- **Cause.** C_D's two Metal5 collectors had been put between the unit array's ring and GNP's TopMetal1 collector,
  which moved that collector 4 um away from the ring (VSS). In step 3 GNP's collector ran 1.4 um from the ring over
  the array's height, and that load had balanced a GNN load elsewhere (GNN's strips cross GNP's collector; C_INT's
  collectors are GNN first). For Z: ZP's collector ran beside the VSS strip and ZN's on the outside with no neighbour.
- **Fix.** GNP's collector back beside the ring; C_D's collectors right of GNN's (their Metal4 strips cross under
  the two TopMetal1 collectors, a few hundredths of a fF). A VSS strip outside ZN as there is one outside ZP. Then
  GNP 201.7 and GNN 200.3 fF (1.4 apart), ZP 21.4 and ZN 23.9 (2.5 apart); every clock within 0.23 fF between the
  members of each pair.
