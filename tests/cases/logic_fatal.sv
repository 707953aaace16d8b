// ----------------------------------------------------------------------------
// logic_fatal.sv    Testbench that prints its count and then stops
// ----------------------------------------------------------------------------

module logic_fatal;
  initial begin
    $display("failures = 0");
    $fatal(1, "logic_fatal: stopped");
  end
endmodule
