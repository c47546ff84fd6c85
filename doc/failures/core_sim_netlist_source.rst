Merged netlist read from its own output
=======================================

Once the core's entry named its own extracted netlist, the merge reported 176 fingers merged into 176 devices.
With that entry set, `signoff extract` writes the project's netlist to build/extracted/core.spice in place of Magic's, so the merge read its own earlier output.
The make target now extracts with the entry emptied (-D sim=) into build/magic and merges Magic's 674 fingers from there.
