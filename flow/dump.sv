// Rastim logic activity dump

module flow_dump;
    initial begin
        $dumpfile("tb_rastim_logic.vcd");
        $dumpvars(1, tb_rastim_logic.dut);
    end
endmodule
