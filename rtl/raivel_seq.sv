// Raivel pulse sequencer. A FIRE edge wakes the analog blocks, runs a
// cathodic phase of TCATH cycles, samples the monitor, and runs the anodic
// phase until the comparator reports that the anodic droop has matched the
// cathodic one (or a timeout of 1.25 x TCATH, flagged on TOUT). The monitor
// is released TSKIP + 0.5 cycles into the cathodic phase, which takes C_S's
// voltage coefficient out of the balance. A high decision cuts ANOD within
// its strobe's cycle, and the state machine follows on the next edge. A trip
// before half of TCATH points to a dead monitor or an open sense line, and is
// flagged on EARLY_TRIP. The electrode short is held whenever no phase is
// running, including reset.
`timescale 1ns / 1ps

module raivel_seq (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       FIRE,
    input  logic [5:0] CODE,
    input  logic [8:0] TCATH,
    input  logic [7:0] TWAKE,
    input  logic [4:0] TSKIP,
    input  logic       CMP,
    output logic       EN,
    output logic [5:0] B,
    output logic       CATH,
    output logic       ANOD,
    output logic       SHORT,
    output logic       RST,
    output logic       SAMPLE,
    output logic       CMP_EN,
    output logic       CHG_EN,
    output logic       BUSY,
    output logic       TOUT,
    output logic       EARLY_TRIP
);

  localparam int unsigned TCATH_MAX   = 400;
  localparam int unsigned TWAKE_MIN   = 3;
  localparam int unsigned INTER_LEN   = 100;
  localparam int unsigned SHORT_LEN   = 100;
  localparam int unsigned SAMPLE_ON   = 1;
  localparam int unsigned SAMPLE_OFF  = 31;
  localparam int unsigned RESET_AT    = 32;
  localparam int unsigned CMP_EN_AT   = 36;

  typedef enum logic [2:0] {
    IDLE, WAKE, CATHODIC, INTER, ANODIC, BRIDGE_OFF, SHORTING
  } state_t;

  typedef struct packed {
    logic       EN;
    logic [5:0] B;
    logic       CATH;
    logic       ANOD;
    logic       SHORT;
    logic       RST;
    logic       SAMPLE;
    logic       CMP_EN;
    logic       CHG_EN;
    logic       BUSY;
  } pins_t;

  state_t      state;
  logic [9:0]  count;
  logic [5:0]  code_q;
  logic [8:0]  tcath_q;
  logic [7:0]  twake_q;
  logic [4:0]  tskip_q;
  logic [9:0]  timeout_q;
  pins_t       pins, pins_next;

  // reset: asserted at once, released on a clock edge
  logic [1:0] reset_sync;
  logic       rst_n;

  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign rst_n = reset_sync[1];

  // FIRE synchroniser and edge
  logic [2:0] fire_sync;
  logic       fire_edge;

  always_ff @(posedge CLK or negedge rst_n)
    if (!rst_n) fire_sync <= 3'b000;
    else        fire_sync <= {fire_sync[1:0], FIRE};

  assign fire_edge = fire_sync[1] & ~fire_sync[2];

  // comparator decision
  // CMP comes from a latch clocked by CLK, so it is read on the falling edge
  // after the strobe with no synchroniser. A decision counts only when its
  // strobe came after the anodic bridge was on, which shuts out any level
  // left from the previous pulse.
  logic arming;
  logic armed;
  logic decision;

  assign arming = (state == ANODIC) && pins.ANOD;

  always_ff @(posedge CLK or negedge rst_n)
    if (!rst_n) armed <= 1'b0;
    else        armed <= arming;

  always_ff @(negedge CLK or negedge rst_n)
    if (!rst_n) decision <= 1'b0;
    else        decision <= CMP && armed;

  // direct stop
  // A high decision also cuts ANOD at once, ahead of the registered path. The
  // gate opens only on an edge where CMP still holds a low decision, so a
  // level left from a strobe before the arming can't cut ANOD for the few ns
  // until the next decision. It closes a cycle after the registered ANOD has
  // fallen, so its own edges never reach the pin.
  logic cmp_low;
  logic stop_armed;

  always_ff @(negedge CLK or negedge rst_n)
    if (!rst_n) cmp_low <= 1'b0;
    else        cmp_low <= !CMP;

  always_ff @(posedge CLK or negedge rst_n)
    if (!rst_n) stop_armed <= 1'b0;
    else        stop_armed <= arming && (stop_armed || cmp_low);

  // settings held for the whole pulse
  logic [8:0] tcath_clamped;
  logic [7:0] twake_clamped;
  logic [4:0] tskip_clamped;

  assign tcath_clamped = (TCATH > 9'(TCATH_MAX)) ? 9'(TCATH_MAX) : TCATH;
  assign twake_clamped = (TWAKE < 8'(TWAKE_MIN)) ? 8'(TWAKE_MIN) : TWAKE;

  // the monitor is released at least half a cycle before CATH falls
  assign tskip_clamped = (9'(TSKIP) < tcath_clamped) ? TSKIP
                       : (tcath_clamped == 9'd0) ? 5'd0 : 5'(tcath_clamped - 9'd1);

  // state machine
  always_ff @(posedge CLK or negedge rst_n) begin
    if (!rst_n) begin
      state      <= IDLE;
      count      <= '0;
      code_q     <= '0;
      tcath_q    <= '0;
      twake_q    <= 8'(TWAKE_MIN);
      tskip_q    <= '0;
      timeout_q  <= '0;
      TOUT       <= 1'b0;
      EARLY_TRIP <= 1'b0;
    end else begin
      count <= count + 10'd1;

      case (state)
        IDLE:
          if (fire_edge) begin
            state      <= WAKE;
            count      <= '0;
            code_q     <= CODE;
            tcath_q    <= tcath_clamped;
            twake_q    <= twake_clamped;
            tskip_q    <= tskip_clamped;
            timeout_q  <= 10'(tcath_clamped) + 10'(tcath_clamped >> 2);
            TOUT       <= 1'b0;
            EARLY_TRIP <= 1'b0;
          end

        WAKE:
          if (count == 10'(twake_q) - 10'd1) begin
            state <= CATHODIC;
            count <= '0;
          end

        // short open, bridge on for TCATH cycles, monitor released after TSKIP + 0.5
        CATHODIC:
          if (count == 10'(tcath_q) + 10'd1) begin
            state <= INTER;
            count <= '0;
          end

        INTER:
          if (count == 10'(INTER_LEN) - 10'd1) begin
            state <= ANODIC;
            count <= '0;
          end

        // monitor released, bridge on until the trip or the timeout
        ANODIC:
          if (decision) begin
            state      <= BRIDGE_OFF;
            count      <= '0;
            EARLY_TRIP <= {count, 1'b0} < 11'(tcath_q);
          end else if (count == timeout_q) begin
            state <= BRIDGE_OFF;
            count <= '0;
            TOUT  <= 1'b1;
          end

        BRIDGE_OFF: begin
          state <= SHORTING;
          count <= '0;
        end

        SHORTING:
          if (count == 10'(SHORT_LEN) - 10'd1) begin
            state <= IDLE;
            count <= '0;
          end

        default: state <= IDLE;
      endcase
    end
  end

  // Outputs, registered so that no decode glitch reaches a switch. ANOD alone
  // also takes the comparator's direct stop.

  // powered down, bridge open, short and monitor reset closed, charger on
  localparam pins_t QUIET = '{
    1'b0,   // EN
    6'd0,   // B
    1'b0,   // CATH
    1'b0,   // ANOD
    1'b1,   // SHORT
    1'b1,   // RST
    1'b0,   // SAMPLE
    1'b0,   // CMP_EN
    1'b1,   // CHG_EN
    1'b0    // BUSY
  };

  always_ff @(posedge CLK or negedge rst_n)
    if (!rst_n) pins <= QUIET;
    else        pins <= pins_next;

  assign {EN, B, CATH, SHORT, SAMPLE, CMP_EN, CHG_EN, BUSY} =
      {pins.EN, pins.B, pins.CATH, pins.SHORT, pins.SAMPLE, pins.CMP_EN, pins.CHG_EN, pins.BUSY};

  // The cathodic release comes half a cycle after the registered RST falls.
  // The falling-edge copy is already high when the register falls, so the OR
  // has no glitch, and it stays low outside the cathodic phase, which keeps
  // the anodic release on its edge.
  logic rst_half;

  always_ff @(negedge CLK or negedge rst_n)
    if (!rst_n) rst_half <= 1'b1;
    else        rst_half <= pins.RST && (state == CATHODIC);

  assign RST = pins.RST || rst_half;

  // After a direct stop CMP alone holds the pin low until the registered ANOD
  // falls on the next edge. That takes the clock tree and one flop, and the
  // comparator needs longer to change CMP after the same edge, so the pin
  // can't rise in between.
  assign ANOD = pins.ANOD && !(CMP && stop_armed);

  // busy from FIRE to the end of the short
  always_comb begin
    pins_next      = QUIET;
    pins_next.BUSY = 1'b1;

    case (state)
      IDLE: begin
        pins_next.BUSY = fire_edge;
        if (fire_edge) begin
          pins_next.EN = 1'b1;
          pins_next.B  = CODE;
        end
      end

      // the charger is cut two cycles before the short opens
      WAKE: begin
        pins_next.EN     = 1'b1;
        pins_next.B      = code_q;
        pins_next.CHG_EN = (count + 10'd3 < 10'(twake_q));
        if (count == 10'(twake_q) - 10'd1) begin
          pins_next.SHORT  = 1'b0;
          pins_next.CHG_EN = 1'b0;
        end
      end

      // RST falls here TSKIP cycles after CATH rises, at the pin half a cycle later
      CATHODIC: begin
        pins_next.EN     = 1'b1;
        pins_next.B      = code_q;
        pins_next.SHORT  = 1'b0;
        pins_next.CHG_EN = 1'b0;
        pins_next.RST    = (count <= 10'(tskip_q));
        pins_next.CATH   = (count >= 10'd1) && (count <= 10'(tcath_q));
      end

      // sample the held droop, reset the monitor, then arm the comparator
      // The sample switch is a small transmission gate at mid-rail, about
      // 330 ns into C_H at the slow corner, so it stays closed 30 cycles.
      INTER: begin
        pins_next.EN     = 1'b1;
        pins_next.B      = code_q;
        pins_next.SHORT  = 1'b0;
        pins_next.CHG_EN = 1'b0;
        pins_next.SAMPLE = (count + 10'd1 >= 10'(SAMPLE_ON)) && (count + 10'd1 < 10'(SAMPLE_OFF));
        pins_next.RST    = (count + 10'd1 >= 10'(RESET_AT));
        pins_next.CMP_EN = (count + 10'd1 >= 10'(CMP_EN_AT));
        if (count == 10'(INTER_LEN) - 10'd1)
          pins_next.RST = 1'b0;
      end

      ANODIC: begin
        pins_next.EN     = 1'b1;
        pins_next.B      = code_q;
        pins_next.SHORT  = 1'b0;
        pins_next.CHG_EN = 1'b0;
        pins_next.RST    = 1'b0;
        pins_next.CMP_EN = 1'b1;
        pins_next.ANOD   = !(decision || count == timeout_q);
      end

      // one cycle with the bridge and the short both open
      BRIDGE_OFF: begin
        pins_next.EN     = 1'b1;
        pins_next.B      = code_q;
        pins_next.CHG_EN = 1'b0;
      end

      SHORTING: begin
        pins_next.EN = 1'b0;
        if (count == 10'(SHORT_LEN) - 10'd1)
          pins_next.BUSY = 1'b0;
      end

      default: ;
    endcase
  end

endmodule
