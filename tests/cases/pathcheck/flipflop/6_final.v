// One DFF_TG between two INV_X1, a results folder for erva pathcheck's flip-flop tests
module ffpath (clk, d_in, q_out);
  input clk;
  input d_in;
  output q_out;

  wire d;
  wire q;

  INV_X1 u_in (.A(d_in), .Y(d));
  DFF_TG u_ff (.D(d), .CK(clk), .Q(q));
  INV_X1 u_out (.A(q), .Y(q_out));
endmodule
