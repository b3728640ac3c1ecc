# Lane: last write bits cut by the drive window

## What was seen

The first run of the shortened lane deck at tt (write and read bursts of 128 bits, a 4 ns turn-around) compared 128 write bits with 2 errors, and the write eye, classed by the sent bits, read −663 mV.

## Cause

The controller's drive enable and the write clock gate closed 3 ns before the read started. With the shorter turn-around that was 1.1 ns after the last word was launched, before the serializer's 1.7 ns latency had carried its last bits to the pad, so the last bits were never driven.

## Fix

The drive window and the clock gate now close 2.5 ns after the last write word is launched, and the turn-around is 5.5 ns. The next tt run compared 128 write bits with no error and a write eye of 391 mV.
