module grovedac_ctrl #(
    parameter int CELLS = 7,
    parameter int BITS = 4,
    parameter int COLD_WAIT = 16,
    parameter int WARM_WAIT = 4
) (
    input  logic                   clk_cal,
    input  logic                   rst_n,
    input  logic                   en,
    input  logic                   cmp,
    output logic                   pd,
    output logic                   ref_en,
    output logic                   int_rst,
    output logic                   strobe,
    output logic [CELLS-1:0]       sel,
    output logic [CELLS*BITS-1:0]  trim,
    output logic                   rdy
);

  typedef enum logic [2:0] {OFF, ACK, WAIT, SEARCH, READY} state_t;

  state_t state;
  logic [4:0] count;
  logic [2:0] cell_index;
  logic [1:0] bit_index;
  logic [1:0] phase;
  logic valid;
  logic rdy_q;
  logic dropped;
  logic en_meta, en_sync;
  logic dropped_meta, dropped_sync;
  logic clock_enable;
  logic clk_gated;
  logic restart;
  logic set_n;

  // bias follows EN on both edges, with no clock in the path
  assign pd = ~en;

  // synchronisers run on the free clock, so a stopped controller still sees EN
  always_ff @(posedge clk_cal or negedge rst_n) begin
    if (!rst_n) begin
      en_meta <= 1'b0;
      en_sync <= 1'b0;
      dropped_meta <= 1'b1;
      dropped_sync <= 1'b1;
    end else begin
      en_meta <= en;
      en_sync <= en_meta;
      dropped_meta <= dropped;
      dropped_sync <= dropped_meta;
    end
  end

  // sticky EN-low flag, set asynchronously by any low pulse on EN
  assign set_n = en & rst_n;

  always_ff @(posedge clk_gated or negedge set_n) begin
    if (!set_n) dropped <= 1'b1;
    else if ((state == OFF && en_sync) || state == ACK) dropped <= 1'b0;
  end

  // the flag reads stale for two cycles after it is cleared
  assign restart = dropped_sync && !(state == WAIT && count < 5'd2);

  assign clock_enable = !(state == READY && rdy_q && !dropped_sync) && !(state == OFF && !en_sync);

  grovedac_clock_gate gate (
      .clk(clk_cal),
      .enable(clock_enable),
      .clk_gated(clk_gated)
  );

  state_t state_next;
  logic [4:0] count_next;
  logic [2:0] cell_index_next;
  logic [1:0] bit_next;
  logic [1:0] phase_next;
  logic valid_next;
  logic rdy_next;
  logic [CELLS*BITS-1:0] trim_next;

  always_comb begin
    state_next = state;
    count_next = count;
    cell_index_next = cell_index;
    bit_next = bit_index;
    phase_next = phase;
    valid_next = valid;
    rdy_next = rdy_q;
    trim_next = trim;

    if (!en_sync) begin
      state_next = OFF;
      rdy_next = 1'b0;
    end else if (restart && state != OFF && state != ACK) begin
      state_next = ACK;
      rdy_next = 1'b0;
    end else begin
      case (state)
        OFF, ACK: begin
          state_next = WAIT;
          count_next = '0;
        end

        WAIT: begin
          count_next = count + 5'd1;
          if (valid && count == 5'(WARM_WAIT - 1)) begin
            state_next = READY;
            rdy_next = 1'b1;
          end else if (!valid && count == 5'(COLD_WAIT - 1)) begin
            state_next = SEARCH;
            cell_index_next = '0;
            bit_next = 2'(BITS - 1);
            phase_next = '0;
            trim_next[BITS-1:0] = {1'b1, {(BITS - 1) {1'b0}}};
          end
        end

        SEARCH: begin
          phase_next = phase + 2'd1;

          // the second half of the integration runs one code below the trial, so the trial is judged
          // half a step low and the kept code ends nearest the reference; below a trial code the trial
          // bit clears and the bits under it set
          for (int index = 0; index < CELLS; index++) begin
            for (int position = 0; position < BITS; position++) begin
              if (index == int'(cell_index) && position <= int'(bit_index)) begin
                if (phase == 2'd1) trim_next[index*BITS+position] = position != int'(bit_index);

                // cmp high: the cell is still weaker than the reference, so the trial bit stays,
                // and the next trial bit sets
                if (phase == 2'd3)
                  trim_next[index*BITS+position] = position == int'(bit_index) ? cmp : position == int'(bit_index) - 1;
              end
            end
          end

          if (phase == 2'd3) begin
            if (bit_index != 0) begin
              bit_next = bit_index - 2'd1;
            end else if (cell_index != 3'(CELLS - 1)) begin
              cell_index_next = cell_index + 3'd1;
              bit_next = 2'(BITS - 1);
              trim_next[(int'(cell_index)+1)*BITS+:BITS] = {1'b1, {(BITS - 1) {1'b0}}};
            end else begin
              // the last cell returns from CAL to OUTP on this edge, so RDY follows a cycle later
              state_next = READY;
              valid_next = 1'b1;
            end
          end
        end

        READY: rdy_next = 1'b1;

        default: ;
      endcase
    end
  end

  always_ff @(posedge clk_gated or negedge rst_n) begin
    if (!rst_n) begin
      state <= OFF;
      count <= '0;
      cell_index <= '0;
      bit_index <= '0;
      phase <= '0;
      valid <= 1'b0;
      rdy_q <= 1'b0;
      trim <= '0;
      ref_en <= 1'b0;
      int_rst <= 1'b1;
      strobe <= 1'b0;
      sel <= '0;
    end else begin
      state <= state_next;
      count <= count_next;
      cell_index <= cell_index_next;
      bit_index <= bit_next;
      phase <= phase_next;
      valid <= valid_next;
      rdy_q <= rdy_next;
      trim <= trim_next;

      // outputs straight from flops, so the front end never sees a decode glitch
      ref_en <= !valid_next && (state_next == WAIT || state_next == SEARCH);
      int_rst <= state_next != SEARCH || phase_next == 2'd0;
      strobe <= state_next == SEARCH && phase_next == 2'd3;
      sel <= '0;
      if (state_next == SEARCH) sel[cell_index_next] <= 1'b1;
    end
  end

  // RDY falls with EN at once, and stays low while the flag is up
  assign rdy = rdy_q && en && !dropped;

endmodule
