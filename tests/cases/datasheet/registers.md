# A made-up register map

| addr | name | access | reset | fields |
|---|---|---|---|---|
| 0x0 | CTRL | rw | 0x0012 | [0] run, [1] frac |
| 0x1..0xF | - | r | 0x0000 | unused |
