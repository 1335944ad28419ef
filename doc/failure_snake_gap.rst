Open rsil snakes from the kit's generator
=========================================

The first trial layouts drew each feedback leg with the kit's rsil generator in snake form. Every snake
came out open. The generator pops its box stack once more than it pushes at the far end, so the poly
that joins the last leg to the second contact head is never painted and a 0.05 um gap remains. The
kit's KLayout DRC does not flag the gap. Magic then extracts both ends of the resistor on one net, and
LVS finds no rsil in the layout.

The layout script now paints the missing poly into each generated snake before it is placed, and the
schematic gives every leg the snake's l, b and ps. LVS then matches every leg, and Rf at each code is
the same on the extraction as on the schematic (tia block run at tt_1v20_27).
