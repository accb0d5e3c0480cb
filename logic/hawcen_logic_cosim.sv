// d_cosim wrapper: one input and one output vector, because vlnggen orders ports by name.
module hawcen_logic_cosim (
    input  logic [9:0]  in_bus,
    output logic [17:0] out_bus
);
    hawcen_logic core (
        .clk   (in_bus[8]),
        .rst_n (in_bus[7]),
        .cal   (in_bus[9]),
        .d     (in_bus[6:0]),
        .sel   (out_bus[6:0]),
        .therm (out_bus[13:7]),
        .sum   (out_bus[16:14]),
        .bypass(out_bus[17])
    );
endmodule
