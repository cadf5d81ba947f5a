`ifndef MODEL_SVH
`define MODEL_SVH

// x held between low and high, with x evaluated up to three times
`define clip(x, low, high) ((x) < (low) ? (low) : ((x) > (high) ? (high) : (x)))

`endif
