// Channel model check

`timescale 1ns / 1ps

module tb_kc_channel_model;

  logic rst = 1'b1;
  logic smp = 1'b0;
  real col = 2.2;
  real vdda = 3.3;
  real out, hold;

  kc_channel_model #(.STEP_NS(1.0)) model (
    .rst(rst), .smp(smp), .col(col), .vdda(vdda), .out(out), .hold(hold)
  );

  initial begin
    // Store the column, then let it fall by 0.3 V and settle with the sample switch closed
    #500 rst = 1'b0;
    #100 col = 1.9;
    #100 smp = 1'b1;
    #3000 $display("settled_out = %.9f", out);

    // Open the sample switch and read the held sample
    smp = 1'b0;
    #10 $display("held = %.9f", hold);

    // Raise the supply by 100 mV
    vdda = 3.4;
    #10 $display("coupled_out = %.9f", out);
    $display("held_after_supply = %.9f", hold);
    $finish;
  end

endmodule
