// Segment bit helpers for the controller benches

// Count the 3-unit steps that a segment word puts on VREFP
function automatic int level_of(input logic [7:0] bits);
  return int'(bits[4:0]) + int'(bits[5]) + int'(bits[6]) + int'(bits[7]);
endfunction

// Check the word's form: binary part clamp(L-1, 0, 31), thermometer on top
function automatic bit well_formed(input logic [7:0] bits);
  int level;
  int binary;
  level = level_of(bits);
  binary = (level == 0) ? 0 : (level > 32) ? 31 : level - 1;
  if (int'(bits[4:0]) != binary)
    return 0;
  case (bits[7:5])
    3'b000, 3'b001, 3'b011, 3'b111: return 1;
    default: return 0;
  endcase
endfunction
