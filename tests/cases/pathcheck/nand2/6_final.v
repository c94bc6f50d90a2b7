// One NAND2_X1 between ports, a results folder for erva pathcheck's tests
module nand2 (a, b, y);
  input a;
  input b;
  output y;

  NAND2_X1 u1 (.A(a), .B(b), .Y(y));
endmodule
