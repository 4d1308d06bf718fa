// hemwin conversion logic

module hemwin_logic (
  input  logic        clkl,
  input  logic        pd,
  input  logic        biasok,
  input  logic [31:1] d,
  output logic [4:0]  err,
  output logic        valid
);

  // Eight settling cycles and two auto-zero cycles
  localparam logic [3:0] WaitCycles = 4'd10;

  logic             reset_n;
  logic [3:0]       count;
  logic             valid_next;
  logic [7:0][4:0]  count3;
  logic [3:0][4:0]  count7;
  logic [1:0][4:0]  count15;
  logic [4:0]       ones;
  logic [4:0]       code;

  // Add two partial counts and one comparator output with full adders
  function automatic logic [4:0] add_counts(input logic [4:0] a, input logic [4:0] b,
                                            input logic carry_in);
    logic carry;
    carry = carry_in;
    for (int i = 0; i < 5; i++) begin
      add_counts[i] = a[i] ^ b[i] ^ carry;
      carry = (a[i] & b[i]) | (carry & (a[i] ^ b[i]));
    end
  endfunction

  // Hold everything in reset while powered down or unbiased
  assign reset_n = biasok & ~pd;

  // Count the ones of the thermometer code
  // Groups of 3, 7, 15 and 31 inputs take 26 full adders and no half adder.
  for (genvar i = 0; i < 8; i++) begin : g_count3
    assign count3[i] = add_counts(5'(d[3*i+1]), 5'(d[3*i+2]), d[3*i+3]);
  end

  for (genvar i = 0; i < 4; i++) begin : g_count7
    assign count7[i] = add_counts(count3[2*i], count3[2*i+1], d[25+i]);
  end

  for (genvar i = 0; i < 2; i++) begin : g_count15
    assign count15[i] = add_counts(count7[2*i], count7[2*i+1], d[29+i]);
  end

  assign ones = add_counts(count15[0], count15[1], d[31]);

  // Form 15 minus the count in two's complement
  assign code = {ones[4], ~ones[3:0]};

  // Decode the end of the wake-up wait
  // Counting up from zero, the first value that has every set bit of WaitCycles is
  // WaitCycles itself, so only those bits are decoded.
  assign valid_next = valid | ((count & WaitCycles) == WaitCycles);

  // Count cycles until VALID rises
  // Only the lowest bit moves on the first edge, so a reset release that races that
  // edge just delays VALID by one cycle and needs no synchroniser.
  always_ff @(posedge clkl or negedge reset_n) begin
    if (!reset_n) begin
      count <= '0;
      valid <= 1'b0;
    end else if (!valid) begin
      count <= count + 4'd1;
      valid <= valid_next;
    end
  end

  // Register the code, held at zero until VALID rises with it
  always_ff @(posedge clkl or negedge reset_n) begin
    if (!reset_n) begin
      err <= '0;
    end else begin
      err <= valid_next ? code : '0;
    end
  end

endmodule
