// Runs and finishes without printing a figure
module silent_tb;
  initial $finish;
endmodule
