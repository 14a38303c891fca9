// an offset that is not a plain integer
module search_offsets #(
  parameter int unsigned PEDESTAL    = 6,
  parameter int unsigned KEEP_Q8     = 92,
  parameter logic signed [5:0] OFFSET_WIDE = -6'sd2
) ();
endmodule
