# Reference cells: one pin per bus bit

## Cause

A trial cell with one bus pin (`tap[6:0]`) was netlisted by xschem as `tap[6],tap[5],...,tap[0]` on its `.subckt` line. In an ngspice deck the bus bits were left as local nodes of the cell and no error was raised, so every tap would have floated.

## Fix

vref_ladder and vref_select carry one pin for every bit (`tap[63]` to `tap[0]`, `code[5]` to `code[0]`), in that order, so the netlists list them separated by spaces. Inside the cells, the resistor strings and the switch tree are drawn as instance arrays with bus labels, which xschem expands correctly.
