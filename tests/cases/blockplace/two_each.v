module two_each (
    input  wire a_h,
    input  wire b_h,
    output wire y,
    output wire z
);

  wire a, b;

  // demo_a and demo_b are both used twice; a third demo_a is left over
  demo_a first_a (.A(a_h), .X(a));
  demo_b first_b (.A(a), .X(y));
  demo_a second_a (.A(b_h), .X(b));
  // demo_b commented_b (.A(b), .X(z));
  demo_b second_b (.A(b), .X(z));
  demo_a third_a (.A(b_h), .X());

endmodule
