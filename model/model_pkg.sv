`timescale 1ns / 1ps

package model_pkg;
  function automatic real magnitude(input real x);
    return x < 0.0 ? -x : x;
  endfunction

  // first-order approach of value towards target over dt
  function automatic real approach(input real value, input real target, input real dt, input real tau);
    return target + (value - target) * $exp(-dt / tau);
  endfunction
endpackage
