// Does not compile: the declaration lacks its semicolon
module broken_tb;
  logic value
  initial $finish;
endmodule
