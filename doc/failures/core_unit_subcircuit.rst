Unit-capacitor arrays not found in the shunt array's file
=========================================================

The unit form of the core's arrays was first written as a second subcircuit in cells/cap_array.spice, after cap_array.
The span bench then stopped at once with 'the schematic of core has no .subckt cap_units', because the sign-off command takes from each cell's file only the subcircuit named after that cell.
The subcircuit now follows the core in cells/core.spice, where the core's LVS schematic and every bench that lists the core find it, and cap_array stays as it was for the ladder's arrays.
