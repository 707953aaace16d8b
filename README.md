# hilq

hilq is a self-calibrating photodiode transimpedance front end in SKY130 for an
optical proximity and ranging sensor. It gives 20 kOhm of transimpedance and at
least 20 MHz of bandwidth with any photodiode from 1 to 3 pF, because at start-up
it watches its own step response against a replica threshold and keeps the
smallest feedback capacitance that does not overshoot by more than the 4.3 % of a
loop with Q = 0.707.

## 1. Design

A PMOS-input folded-cascode amplifier holds the photodiode cathode (vin) at the
0.8 V reference. Photocurrent drawn by the diode flows through Rf, 46 units of
res_high_po, so the amplifier output vo rises from its 0.8 V rest level, and an
lvt NMOS source follower in its own deep n-well drives vout into 1 pF. The
feedback capacitance is 150 fF plus 31 binary-weighted 14 fF MIM units, switched
on the summing-node side by transmission gates with an lvt NMOS half.

```
                                 vref
                                  |
  iref --> +----------+    +------+-----------------------+            +--------+
           |   bias   |===>| core                         |--- vo --+->| buffer |--> vout, 1 pF
           +----------+    |  folded cascode, Rf 46 units |         |  +--------+
                           |  Cf 150 fF + 31 x 14 fF      |         |
  vin (photodiode) ------->|  replica 47.5 units to vref  |-- vth -+|
     ^                     +------------------------------+        ||
     |                                                             vv
     |  20 uA sink   +----------+   20 uA copy into vth       +------------+
     +---------------| injector |---------------------------->| comparator |--> cmp
                     +----------+                  rst_cmp -->| SR latch   |
                          ^ inj                               +------------+

  cal (rtl/cal.sv): clk rst_n cal_en code_in[4:0] cmp  ->  sel[4:0] inj rst_cmp done code[4:0]
```

After reset release the calibration logic runs five trials from code 31 down,
clearing one bit a trial. In each trial the injector draws a 20 uA step from vin
and sources a matched copy into the replica string of 47.5 units returned to
vref, whose tap vth lies 4.3 % above the settled output step. The comparator's
latch records whether vo passed above vth, and the bit stays clear only when it
did not. The copy into vth switches at once and the sink into vin about 12 ns
later, so vth leads vo and only a real overshoot crosses it. Calibration ends
1.52 us after reset release, and done rises.

## 2. Results

Every figure below is from the schematic netlists of the five leaf cells with
their junction areas and estimated wire loads, simulated with the calibration
logic co-simulated in Icarus. The run that made them is `signoff run
signoff/hilq.toml` of 2026-12-23 on this revision; the extracted core is not
drawn yet. The table gives each row at each corner for the 1 pF and 3 pF
photodiodes.

| Row | Unit | Limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|---|
| Midband transimpedance | dBOhm | 84 to 88 | 86.1 / 86.1 | 87.0 / 87.0 | 87.5 / 87.5 | 84.7 / 84.7 |
| Bandwidth (−3 dB) | MHz | ≥ 20 | 63.2 / 47.5 | 50.2 / 40.5 | 43.8 / 35.1 | 91.8 / 61.4 |
| Step overshoot | % | ≤ 10 | 0.00 / 1.78 | 0.00 / 0.46 | 0.00 / 0.58 | 0.56 / 2.09 |
| Calibration time | us | ≤ 2 | 1.52 / 1.52 | 1.52 / 1.52 | 1.52 / 1.52 | 1.52 / 1.52 |
| Input noise at 10 MHz, 3 pF | pA/rtHz | ≤ 3 (stretch 2) | 2.00 | 1.63 | 2.21 | 1.75 |
| Output step per 20 uA | kOhm | 15.85 to 25.12 | 20.53 / 20.53 | 22.77 / 22.77 | 23.90 / 23.90 | 17.20 / 17.20 |
| Start-up after the supply ramp | us | ≤ 1 | 0.35 / 0.38 | 0.39 / 0.42 | 0.38 / 0.41 | 0.33 / 0.35 |
| Phase margin at code 0 | deg | ≥ 30 | 59.3 / 49.7 | 67.6 / 55.3 | 63.5 / 52.4 | 55.3 / 46.6 |
| Overshoot, code held across temperature | % | ≤ 10 | 0.00 / 0.99 | 0.07 / 1.30 | 0.00 / 0.04 | 2.39 / 3.45 |
| Bandwidth, code held across temperature | MHz | ≥ 20 | 62.8 / 50.0 | 50.9 / 38.5 | 43.3 / 36.4 | 82.1 / 52.2 |

Each cell gives the 1 pF figure, then the 3 pF one. Mismatch was run at tt with 8
fixed seeds for each photodiode: the bandwidth stays between 37.5 and 63.5 MHz and
the overshoot at most 2.7 %. Over 30 fixed seeds at tt the comparator's offset,
mean ± 3 sigma, spans −5.2 to +6.1 mV (limit ±10 mV). The supply current at tt is
1.48 mA with the injector off. One whole run at ss_hot, transient with the logic
and then .ac and .noise, took 85 CPU-seconds in the sign-off run and 91 to 94 in
`signoff sim signoff/hilq.toml whole --corner ss_hot` (budget 150).

The noise at ss_hot with 3 pF (2.21 pA/rtHz in that `signoff sim` run) splits as
below, each term referred to the input. The folding sinks dominate, so they are
where the stretch goal of 2 pA/rtHz will be won. The tail's Vsd is 0.55 V there.

| Source | pA/rtHz |
|---|---|
| Folding sinks | 1.48 |
| Rf | 0.90 |
| Input pair | 0.71 |
| PMOS load and cascode | 0.60 |

The overshoot is taken at vout against its final level. The buffer's gain still
settles by about 0.3 % over 50 ns after a step, so vout overshoots less than the
amplifier output vo: at tt with 1 pF, vo overshoots by 1.2 % at the chosen code
and vout by less than that residual. The residual is on the pending list.

The calibrated codes are compared below with the codes that the sizing script
expects from the core's own gm, Co and input capacitance, with 0.1 pF of pad.
Those three were measured on the core alone at each corner while it was
designed, in decks that are not kept in the project. The script's two-node loop ignores the
core's second pole and the switch resistance, so the simulated search lands
higher, which the upper codes are there for.

| Corner | Code, 1 pF | Code, 3 pF | Expected, 1 pF | Expected, 3 pF | gm, Co, input C of the core |
|---|---|---|---|---|---|
| tt | 2 | 5 | 0 | 3 | 3.45 mS, 0.37 pF, 0.46 pF |
| ss_cold | 1 | 4 | 0 | 2 | 4.07 mS, 0.39 pF, 0.45 pF |
| ss_hot | 2 | 5 | 0 | 3 | 3.16 mS, 0.40 pF, 0.50 pF |
| ff_cold | 2 | 6 | 0 | 2 | 4.03 mS, 0.35 pF, 0.41 pF |

The code rises with the photodiode capacitance at every corner, by 3 or 4 codes
from 1 to 3 pF.

## 3. Set-up and use

The required tools are ngspice 45 with its Icarus co-simulation bridge, Icarus
Verilog 13, xschem, Tcl 8.6 and the SKY130 kit under $PDK_ROOT, and `signoff`,
the project's sign-off command. Only a run whose last line is SIGNOFF PASS is
signed off; SIGNOFF OPEN means that every miss is on signoff/pending.

On a fresh machine two commands do all the set-up. The first runs the main job,
the whole circuit at the typical corner with both photodiodes:

    make whole

The second passes the tests (sizing script, measurements, loop Q measure):

    make test

`make signoff` runs the whole sign-off, and `.ci/run` is what CI runs. The
sizing script prints Cf and the expected code for a loop:

    tclsh scripts/cf_sizing.tcl -gm 3.45m -co 0.37p -cin 3.56p -rf 21.47k -q 0.707

## 4. Pins

The IP pins are listed below.

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V |
| iref | input | 10 uA bias current into the pin |
| vref | input | 0.8 V input-bias reference |
| vin | input | photodiode cathode, anode at vss |
| vout | output | buffered output, rises with photocurrent, drives 1 pF |
| clk | input | 100 MHz calibration clock |
| rst_n | input | reset, active low; calibration runs after its release |
| cal_en | input | high: calibrate after reset; low: code_in drives the array |
| code_in[4:0] | input | feedback code in manual mode |
| code[4:0] | output | chosen code |
| done | output | rises when the code is final |

## 5. Operating limits

Calibration needs the emitter off and a dark photodiode. A steady photocurrent
during the trials lifts vo as well as the step, but not vth, so it eats the
margin between the tap and the settled step. At most 0.2 uA (1 % of the step) is
allowed during calibration. In a run at tt with 3 pF, 1 uA during calibration cut
that margin from 5.4 % to 0.4 % of the step and moved the code from 5 to 10, which
lowered the bandwidth from 47 to 31 MHz. By the same arithmetic, 1.1 uA uses up
the margin entirely.

The code is chosen once after reset. The drift rows of the sign-off hold it from
a calibration at one end of the temperature range and run the step at the other.

## 6. Open items

Rows not met and parts not yet built are listed in signoff/pending, which CI
prints. Design failures met so far are in doc/failures.md, and the review of the
plan is in doc/design_review.rst.
