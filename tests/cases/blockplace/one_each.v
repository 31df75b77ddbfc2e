module one_each (
    input  wire a_h,
    output wire y
);

  wire a;

  demo_a only_a (.A(a_h), .X(a));
  demo_b first_b (.A(a), .X(y));
  demo_b second_b (.A(a), .X());

endmodule
