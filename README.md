# elvquad

elvquad is a supply-regulated ring PLL for the PHY of a wide stacked-memory interface. It gives four
quadrature clocks at 1.4 to 1.6 GHz from a 350 to 400 MHz reference, on the ASAP7 FinFET models at
0.7 V ±5 % from 0 to 105 °C. A three-stage inverter ring runs at four times the output rate, 5.6 to
6.4 GHz, and injection-locks a two-stage differential ring that divides by four. The divider's two
cells share one source node, and the injection enters that node through a common-gate tail whose
source the ring's buffer drives rail to rail and whose current a 5-bit DAC trims. The four phases come
straight out of the divider, so no flip-flop at the top rate adds power or mismatch.

```
 ref ─► pfd ─► cp ─► lpf ─vctrl─► reg ─vreg─► vco ─► injbuf ─inj─► ilfd ─► qbuf ×2 ─► clk0 clk90 clk180 clk270
         ▲                                     ▲ b[2:0]   │  ▲ inj_en  ▲ vb
         │                                                │            │
         │                                                │      trimdac ◄── t[4:0]
         │                                                └─► prescaler ÷16 ─► pre
         └──────────── fb ◄── fbdiv ÷4 ◄── clk0 (dummy fbdiv loads on clk90, clk180, clk270)
```

Every analog block is a hand-written SPICE subcircuit in `ip/`, sized from the gm/ID and delay tables
in `sizing/tables/`, and `ip/elvquad.sp` is the top level. The loop closes on transistors at the
typical corner. The control logic, the fitted model and the other corners' loop rows are later work,
and every row that is not met yet is listed in `signoff/pending`.

## Results

<!-- results:begin -->
<!-- results:end -->

## Running it

Two commands do all the set-up on a fresh machine (the Python packages of `requirements.txt`, pinned,
and the model's OSDI files from `model/*.va`):

| Command | What it does |
|---|---|
| `make datasheet` | the main job: the whole sign-off, then the results table above and the plots in `doc/plots/` |
| `make check` | the tests: the unit tests, then `signoff run` of every configuration in `signoff/` (this is what CI runs) |

Other targets: `make model-loop` runs the behavioural loop at typical, `make model-loop-preset-off` the
same with its preset 2 mV off, `make loop-preset-off` the transistor loop with its preset 2 mV off, and
`make sizing` rebuilds the sizing tables. One bench at one corner runs with
`signoff sim signoff/elvquad.toml loop --corner tt`.

The project needs the `signoff` command (see `signoff help`), ngspice 45 with the ASAP7 models under
`$PDK_ROOT`, and OpenVAF. signoff's last line is its verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list, which CI prints.

## Layout

| Folder | Contents |
|---|---|
| `ip/` | one subcircuit per block, and the top level `elvquad.sp` |
| `benches/` | the command benches that signoff runs: `vco`, `ilfd`, `phases`, `pfdcp`, `loop` |
| `elvquad/` | the ngspice runner, the measurements and the divider's trim search |
| `model/` | the behavioural loop in Verilog-A and its driver |
| `sizing/` | the gm/ID and inverter delay table generators, and the tables they wrote |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests; `tests/cases/` holds inputs that we wrote, `tests/fixtures/` files from elsewhere |
| `tools/` | the results table and plot generators |
| `doc/` | datasheet, design review, design failures and plots |
