// PRBS7 functions

// Advance 16 bits: {next state, word}
// The state holds the 7 bits before the word, the oldest in bit 6; bit n is
// bit n-6 xor bit n-7, and word bit 0 comes first in time.
function automatic logic [22:0] prbs7_step(input logic [6:0] s);
  logic [6:0]  st;
  logic [15:0] w;
  logic        b;
  st = s;
  w  = 16'd0;
  for (int j = 0; j < 16; j++) begin
    b    = st[6] ^ st[5];
    w[j] = b;
    st   = {st[5:0], b};
  end
  prbs7_step = {st, w};
endfunction

// Take the state from a word's last seven bits (word bits 15:9)
function automatic logic [6:0] prbs7_lock(input logic [6:0] w);
  prbs7_lock = {w[0], w[1], w[2], w[3], w[4], w[5], w[6]};
endfunction

// Count ones in a word
function automatic logic [4:0] ones16(input logic [15:0] w);
  logic [4:0] n;
  n = 5'd0;
  for (int j = 0; j < 16; j++) n = n + {4'd0, w[j]};
  ones16 = n;
endfunction
