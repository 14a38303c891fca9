// parameters of a search with a made-up pedestal and keep factor
module search_parameters #(
  parameter int unsigned PEDESTAL    = 5,
  parameter int unsigned KEEP_Q8     = 100
) ();
endmodule
