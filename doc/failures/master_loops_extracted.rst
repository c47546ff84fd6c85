Master loop margins on the extracted core
=========================================

Once the core was simulated from its extraction, the master bench stopped after its transients with 'subcircuit core holds no instance xcma'.
The bench opens the CMFB sense inputs of nodes A and B and one section booster by rewriting copies of the core and gm subcircuits, and the extracted core is one flat netlist with no instance to open.
The loops are now opened in copies of the schematic core, gm and unit arrays read from cells/, under names of their own, so the margins are schematic figures while every other master figure comes from the extracted core.
