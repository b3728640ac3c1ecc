# Driver legs: bus port netlisted with commas

## Cause

A leaf drawn with one bus pin (`code[6:0]`) is netlisted by xschem as `code[6],code[5],...,code[0]` on its `.subckt` line. Once the line was restored by the wrapper and included in a deck with the kit's models, ngspice mapped `pad` and `pd` but left every code bit and `vss` as local nodes of the leg. The leg then drew no current (2e11 ohm at VDDQ/2) and raised no error.

## Fix

The legs carry seven one-bit pins named `code[6]` to `code[0]` in that order, so the netlist lists them separated by spaces and the port list is exactly `pad pd code[6] ... code[0] vss`. A wrapper that replaces commas with spaces on `.subckt` lines would let the bus pin come back.
