`ifndef MODEL_SVH
`define MODEL_SVH

// x held between low and high; x is evaluated more than once
`define clip(x, low, high) ((x) < (low) ? (low) : ((x) > (high) ? (high) : (x)))

`endif
