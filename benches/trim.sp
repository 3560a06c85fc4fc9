* Baysonde trim: supply ramp, FSM search with the transistor latch, DC null at the code reached
.include trim.inc
.end
