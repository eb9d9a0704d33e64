# A made-up sequence

## Reset

Reset puts every flop in a known state. Then nothing moves.

## Cold start (fractional mode)

Write CTRL = 0x0013 (e.g. from the host). Then the sequence runs.

| step | state | length |
|---|---|---|
| bias on | WAIT | 194 |
