hilq whole circuit @MODE@
* ----------------------------------------------------------------------------
* whole_deck.tpl    Whole-circuit deck of the hilq front end
* ----------------------------------------------------------------------------

.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/spice/hilq.spice"
@TEMPERATURE@

.param cpd=@CPD@
@TIMING@

* ---------------------------------------------------------------- circuit
* Kept in one order for every mode, so a mismatch seed draws the same
* devices in each deck.

x1 vdd 0 iref vref vin vout sel0 sel1 sel2 sel3 sel4 inj rst_cmp cmp hilq
cload vout 0 1p

* logic interface cells
xbuf_clk     clk_in    0 0 vdd vdd clk_buf   sky130_fd_sc_hd__buf_2
xbuf_rst     rst_in    0 0 vdd vdd rst_buf   sky130_fd_sc_hd__buf_2
xbuf_sel0    sel0_in   0 0 vdd vdd sel0      sky130_fd_sc_hd__buf_2
xbuf_sel1    sel1_in   0 0 vdd vdd sel1      sky130_fd_sc_hd__buf_2
xbuf_sel2    sel2_in   0 0 vdd vdd sel2      sky130_fd_sc_hd__buf_2
xbuf_sel3    sel3_in   0 0 vdd vdd sel3      sky130_fd_sc_hd__buf_2
xbuf_sel4    sel4_in   0 0 vdd vdd sel4      sky130_fd_sc_hd__buf_2
xbuf_inj     inj_in    0 0 vdd vdd inj       sky130_fd_sc_hd__buf_2
xbuf_rst_cmp rst_cmp_in 0 0 vdd vdd rst_cmp  sky130_fd_sc_hd__buf_2
xbuf_cmp     cmp       0 0 vdd vdd cmp_buf   sky130_fd_sc_hd__buf_2

* flop inputs behind the interface cells
cload_clk clk_buf 0 2f
cload_rst rst_buf 0 2f
cload_cmp cmp_buf 0 2f

* photodiode, cathode at vin
rpd   vin pd_k 50
cj    pd_k 0 {cpd}
cpad  vin 0 0.1p

* source impedances of supply, reference and bias current
rsupply supply vdd 0.5
rref    vref_s vref 100
riref   vdd iref 100meg

@STIMULUS@
.end
