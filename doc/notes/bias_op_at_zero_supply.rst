Operating point at zero supply
==============================

A bench whose supply is a ramp from zero took its pair gm from an operating point that ngspice solved at the ramp's start value, so the figures came from a dead circuit. The bias bench now uses a DC supply and reads currents from a transient, and the start-up bench gives its ramped source an explicit DC value for the live operating point.
