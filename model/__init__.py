"""Behavioural model of the HAWCEN loop: NTF synthesis, jitter, loop filter and centering."""
