// ----------------------------------------------------------------------------
// stiquad_fit_pkg.sv  corner parameters of the loop model
// ----------------------------------------------------------------------------
`timescale 1ns / 1fs

// Another corner is built by defining STIQUAD_FIT as the absolute path of
// the fit.svh that the model bench wrote at that corner.
`ifndef STIQUAD_FIT
`define STIQUAD_FIT "fit/typical.svh"
`endif

package stiquad_fit_pkg;

`include `STIQUAD_FIT

    // ------------------------------------------------------------------------
    // Table lookups
    // ------------------------------------------------------------------------

    // Index and share of the segment of a uniform grid that holds x, with the
    // end segments extended so that values outside the grid extrapolate.
    function automatic int grid_index(real x, real first, real step, int points);
        int index;
        index = int'($floor((x - first) / step));
        if (index < 0) index = 0;
        if (index > points - 2) index = points - 2;
        return index;
    endfunction

    function automatic real grid_share(real x, real first, real step, int index);
        return (x - first) / step - real'(index);
    endfunction

endpackage
