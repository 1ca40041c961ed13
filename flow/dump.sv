// Rastim routed logic activity dump

// Dump the pins of every cell, so that the power report finds each one
module flow_dump;
    initial begin
        $dumpfile("routed.vcd");
        $dumpvars(2, tb_rastim_logic.dut);
    end
endmodule
