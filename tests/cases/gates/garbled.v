// Hand-written gate-level netlist in the form that Yosys writes

module pair(clk, sel, y, z);
  input clk;
  wire clk;
  input [1:0] sel;
  wire [1:0] sel;
  output y;
  wire y;
  output z;
  wire z;
  wire _0_;
  wire \tie ;
  wire q;
  sky130_fd_sc_hd__nand2_1 _1_ (
    .A(sel[1]),
    .B(sel[0]) .C(
    .Y(_0_)
  );
  sky130_fd_sc_hd__inv_1 _2_ (
    .A(_0_),
    .Y(y)
  );
  sky130_fd_sc_hd__conb_1 _3_ (
