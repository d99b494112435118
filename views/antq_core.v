// antq_core as a black box for the SoC netlist, ports in the order of spice/antq_core.spice

`default_nettype none

(* blackbox *)
module antq_core (
    input  wire rfin,
    output wire rfout,
    inout  wire res1,
    inout  wire tap1,
    inout  wire res2,
    inout  wire tap2,
    input  wire iref,
    input  wire fc0,
    input  wire fc1,
    input  wire fc2,
    input  wire fc3,
    input  wire bc0,
    input  wire bc1,
    input  wire bc2,
    input  wire bc3,
    input  wire bc4,
    input  wire den,
    output wire vdet_in,
    output wire vdet_out,
    output wire vdet_ref,
    inout  wire vdd,
    inout  wire vss
);
endmodule

`default_nettype wire
