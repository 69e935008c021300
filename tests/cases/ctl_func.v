module ctl(clk, d, \q[0] , \q[1] );
  input clk;
  input d;
  output \q[0] ;
  output \q[1] ;
  reg \q[0] ;
  reg \q[1] ;
  always @(posedge clk) \q[0]  <= d;
  always @(posedge clk) \q[1]  <= ~d;
endmodule
