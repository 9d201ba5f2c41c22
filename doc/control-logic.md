# Control logic

The control logic (rtl/vco_ctrl.sv) is not built yet. The macro runs today from static band,
trim and enable pins, and its benches drive those pins through kit buffers. This page holds
the rules that the logic must meet when it is built, so that its bench can test them.

## Registers and sequencing

The band, trim and enable registers load together on one edge of the reference clock. The
codes settle first, and EN rises one reference cycle later.

## Band search

The search counts the chip's divided VCO clock against the reference over a fixed window and
binary-searches B[3:0]. A count is only valid at one fixed CTRL voltage, so the logic must
have an output that opens the PLL loop and holds CTRL at a stated voltage from the first
count until the last. After each band change the logic waits out the X node and bias
settling before it counts, and that wait includes the loop filter's settling to the held
voltage (1 kOhm and 20 pF, so about 20 ns a time constant). The logic bench must model both
the hold and the filter, so that a search run with the loop left closed fails.

| Output | Meaning |
|---|---|
| B[3:0] | band code |
| T[2:0] | tail trim code |
| EN | tail enable |
| CTRL_HOLD | opens the loop and holds CTRL during the band search |
