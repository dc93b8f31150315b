// Toggles A of one xor2_1 specify module, with B low and then high, and prints each A-to-X delay.
// XOR2 names the module (iverilog -DXOR2=sky130_fd_sc_hd__xor2_1__u2).
`timescale 1fs/1fs
module xor2_bench;
  reg a, b, pending;
  wire x;
  time started;

  `XOR2 dut (.A(a), .B(b), .X(x));

  always @(x)
    if (pending) begin
      $display("B=%b A%s X%s delay_fs=%0d", b, a ? "^" : "v", x ? "^" : "v", $time - started);
      pending = 0;
    end

  task drive(input value);
    begin
      a = value;
      started = $time;
      pending = 1;
      #20000000;
    end
  endtask

  initial begin
    pending = 0;
    a = 0;
    b = 0;
    #20000000;
    drive(1);
    drive(0);
    b = 1;
    #20000000;
    drive(1);
    drive(0);
    $finish;
  end
endmodule
