// search parameters with trap 2's offsets by mode
module search_offsets #(
  parameter int unsigned PEDESTAL    = 6,
  parameter int unsigned KEEP_Q8     = 92,
  parameter int          OFFSET_DEEP = 1,
  parameter int          OFFSET_WIDE = -2,
  parameter int unsigned SAFE_CODE   = 2
) ();
endmodule
