// Standby entry and wake steps.
module standby (
  input  logic clk_ref,
  input  logic rst_n,
  input  logic enter,          // the sequencer takes the standby path at this edge
  input  logic abort,          // run cleared
  input  logic request,        // standby still requested
  input  logic ring_en,        // present outputs, held through entry
  input  logic div_rst,
  output logic awake,          // last wake step, the sequencer moves on
  output logic ring_en_next,
  output logic div_rst_next,
  output logic iso_next,
  output logic pump_en_next
);

  typedef enum logic [2:0] {
    AWAKE,
    ENTRY,
    ASLEEP,
    WAKE_RING,
    WAKE_PUMP
  } phase_t;

  phase_t phase;
  phase_t phase_next;

  always_comb begin
    phase_next = phase;
    if (abort) begin
      phase_next = AWAKE;
    end else begin
      case (phase)
        AWAKE:     if (enter) phase_next = ENTRY;
        ENTRY:     phase_next = ASLEEP;
        ASLEEP:    if (!request) phase_next = WAKE_RING;
        WAKE_RING: phase_next = WAKE_PUMP;
        WAKE_PUMP: phase_next = AWAKE;
        default:   phase_next = AWAKE;
      endcase
    end
  end

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) phase <= AWAKE;
    else        phase <= phase_next;
  end

  assign awake = phase == WAKE_PUMP;

  // OUTPUTS FOR THE NEXT CYCLE
  // Entry first opens the pumps and leaves the ring and divider as they are for one cycle.
  always_comb begin
    ring_en_next = 1'b1;
    div_rst_next = 1'b0;
    iso_next     = 1'b1;
    pump_en_next = 1'b0;
    case (phase_next)
      ENTRY: begin
        ring_en_next = ring_en;
        div_rst_next = div_rst;
      end
      ASLEEP: begin
        ring_en_next = 1'b0;
        div_rst_next = 1'b1;
      end
      WAKE_RING: begin
        div_rst_next = 1'b1;
      end
      default: begin
        iso_next     = 1'b0;
        pump_en_next = 1'b1;
      end
    endcase
  end

endmodule
