// March C- built-in test engine

module march_bist (
  input  logic       clk,
  input  logic       test,
  input  logic [7:0] q,
  output logic [4:0] ta,
  output logic [7:0] td,
  output logic       twe,
  output logic       done,
  output logic       fail,
  output logic [4:0] fail_addr
);

  // March C- elements, each over the 32 words
  localparam logic [2:0] UP_W0    = 3'd0;
  localparam logic [2:0] UP_R0W1  = 3'd1;
  localparam logic [2:0] UP_R1W0  = 3'd2;
  localparam logic [2:0] DN_R0W1  = 3'd3;
  localparam logic [2:0] DN_R1W0  = 3'd4;
  localparam logic [2:0] UP_R0    = 3'd5;

  logic       running;
  logic       finished;
  logic       background;
  logic [2:0] element;
  logic       second;
  logic [4:0] address;

  logic       one_op;
  logic       descending;
  logic       op_read;
  logic       op_value;
  logic       last_in_element;
  logic       last_op;

  logic       stage_valid;
  logic       stage_expect;
  logic [4:0] stage_address;
  logic       stage_last;

  // decode the operation now presented
  always_comb begin
    one_op     = (element == UP_W0) || (element == UP_R0);
    descending = (element == DN_R0W1) || (element == DN_R1W0);
    op_read    = (element != UP_W0) && !second;

    case (element)
      UP_R0W1, DN_R0W1: op_value = second;
      UP_R1W0, DN_R1W0: op_value = !second;
      default:          op_value = 1'b0;
    endcase

    last_in_element = (descending ? (address == 5'd0) : (address == 5'd31))
                      && (one_op || second);
    last_op = last_in_element && (element == UP_R0) && background;
  end

  assign ta  = address;
  assign td  = {8{op_value ^ background}};
  assign twe = running && !op_read;

  // start one edge after TEST rises, then step word, operation, element and background
  always_ff @(posedge clk or negedge test) begin
    if (!test) begin
      running    <= 1'b0;
      finished   <= 1'b0;
      background <= 1'b0;
      element    <= UP_W0;
      second     <= 1'b0;
      address    <= 5'd0;
    end else if (!running) begin
      running <= !finished;
    end else begin
      if (last_op) begin
        running  <= 1'b0;
        finished <= 1'b1;
        address  <= 5'd0;
      end else if (!one_op && !second) begin
        second <= 1'b1;
      end else begin
        second <= 1'b0;
        if (last_in_element) begin
          if (element == UP_R0) begin
            element    <= UP_W0;
            background <= 1'b1;
          end else begin
            element <= element + 3'd1;
          end
          address <= (element == UP_R1W0 || element == DN_R0W1) ? 5'd31 : 5'd0;
        end else begin
          address <= descending ? address - 5'd1 : address + 5'd1;
        end
      end
    end
  end

  // The macro takes an operation presented after edge n at edge n+1, and its
  // read data is valid before edge n+2. The expected value, address and valid
  // bit are held one stage here, and the compare is made at edge n+2.
  always_ff @(posedge clk or negedge test) begin
    if (!test) begin
      stage_valid   <= 1'b0;
      stage_expect  <= 1'b0;
      stage_address <= 5'd0;
      stage_last    <= 1'b0;
    end else begin
      stage_valid   <= running && op_read;
      stage_expect  <= op_value ^ background;
      stage_address <= address;
      stage_last    <= running && last_op;
    end
  end

  // compare, keeping the first failing word
  always_ff @(posedge clk or negedge test) begin
    if (!test) begin
      done      <= 1'b0;
      fail      <= 1'b0;
      fail_addr <= 5'd0;
    end else begin
      if (stage_valid && (q != {8{stage_expect}}) && !fail) begin
        fail      <= 1'b1;
        fail_addr <= stage_address;
      end
      if (stage_last) done <= 1'b1;
    end
  end

endmodule
