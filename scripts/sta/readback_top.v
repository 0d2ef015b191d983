// Read-back probe net

module readback_top (probe_in, probe_out);
  input probe_in;
  output probe_out;

  assign probe_out = probe_in;
endmodule
