// Channel model check

`timescale 1ns / 1ps

module tb_kc_channel_model;

  logic rst = 1'b1;
  logic smp = 1'b0;
  logic en_cf1 = 1'b1;
  logic en_cf2 = 1'b0;
  real col = 2.2;
  real vdda = 3.3;
  real out, hold;

  kc_channel_model #(.STEP_NS(1.0)) model (
    .rst(rst), .smp(smp), .en_cf1(en_cf1), .en_cf2(en_cf2), .col(col), .vdda(vdda), .out(out), .hold(hold)
  );

  initial begin
    // Store the column at gain 4, then let it fall by 0.3 V and settle with the sample switch closed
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
    $display("setting_errors = %0d", model.setting_errors);

    // With +second_setting, switch to gain 8 inside RST and let the column fall by 0.1 V
    if ($test$plusargs("second_setting")) begin
      vdda = 3.3;
      col = 2.2;
      rst = 1'b1;
      #100 en_cf1 = 1'b0;
      #400 rst = 1'b0;
      #100 col = 2.1;
      #3000 $display("settled_out_second = %.9f", out);
      $display("gain_second = %0d", model.gain);
      $display("setting_errors_inside_rst = %0d", model.setting_errors);

      // Then move an enable outside RST, which the model must flag
      en_cf2 = 1'b1;
      #10 $display("setting_errors_outside_rst = %0d", model.setting_errors);
    end
    $finish;
  end

endmodule
