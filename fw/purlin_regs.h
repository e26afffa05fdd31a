/* Purlin register map */

#ifndef PURLIN_REGS_H
#define PURLIN_REGS_H

/* Taken from rtl/tx_regs.sv and rtl/rx_registers.sv. Every register is 32 bits wide at a byte
   address on the die's APB port. */

/* Slice */
#define PURLIN_LANES 18
#define PURLIN_LOGICAL_LANES 16
#define PURLIN_SPARES (PURLIN_LANES - PURLIN_LOGICAL_LANES)
#define PURLIN_LOCAL_PERIOD_NS 8

/* Transmit die */
#define TX_ID 0x000u
#define TX_CTRL 0x004u
#define TX_MAP(k) (0x100u + 4u * (unsigned)(k))

#define TX_ID_VALUE 0x50524C54u
#define TX_CTRL_MODE_MASK 0x3u
#define TX_MODE_MISSION 0u
#define TX_MODE_PRBS7 1u
#define TX_MODE_FRAMED 2u
#define TX_MAP_MASK 0x1Fu

/* Receive die */
#define RX_ID 0x000u
#define RX_CTRL 0x004u
#define RX_STATUS 0x008u
#define RX_TRAIN_CYCLES 0x00Cu
#define RX_FLAGGED 0x010u
#define RX_REPLICA 0x014u
#define RX_SWEEP 0x018u
#define RX_LANE(p) (0x040u + 4u * (unsigned)(p))
#define RX_MAP(k) (0x100u + 4u * (unsigned)(k))

/* LANE_CODES 16 and 17 would sit on MAP 0 and MAP 1, so the logic moves them to 0x140 and 0x144. */
#define RX_LANE_CODES(p) ((p) < 16 ? 0x0C0u + 4u * (unsigned)(p) : 0x140u + 4u * (unsigned)((p) - 16))

#define RX_ID_VALUE 0x50524C52u

/* RX CTRL */
#define RX_CTRL_START (1u << 0)
#define RX_CTRL_REFSEL (1u << 1)
#define RX_CTRL_TRACK (1u << 2)
#define RX_CTRL_FRAMED_READY (1u << 3)
#define RX_CTRL_MAP_WRITTEN (1u << 4)
#define RX_CTRL_MASK 0x1Fu

/* RX STATUS */
#define RX_STATUS_STATE(v) ((v) & 0xFu)
#define RX_STATUS_BUSY (1u << 4)
#define RX_STATUS_LINK_UP (1u << 5)
#define RX_STATUS_FAILED (1u << 6)
#define RX_STATUS_CLOCK_DEAD (1u << 7)
#define RX_STATUS_WANT_FRAMED (1u << 8)
#define RX_STATUS_WANT_MAP (1u << 9)
#define RX_STATUS_TOO_MANY_BAD (1u << 10)
#define RX_STATUS_TIMEOUT (1u << 11)
#define RX_STATUS_TIMEOUT_STATE(v) (((v) >> 12) & 0xFu)
#define RX_STATUS_NO_LOCK (1u << 16)

/* Sequencer states */
#define RX_STATE_IDLE 0u
#define RX_STATE_CLOCK 1u
#define RX_STATE_TRIM 2u
#define RX_STATE_DESKEW 3u
#define RX_STATE_WAIT_FRAMED 4u
#define RX_STATE_ALIGN 5u
#define RX_STATE_REPAIR 6u
#define RX_STATE_RECHECK 7u
#define RX_STATE_LINK_UP 8u
#define RX_STATE_FAILED 9u

/* Local cycles each state may take before the sequencer times out */
#define RX_TIMEOUT_CLOCK 1024u
#define RX_TIMEOUT_TRIM 4096u
#define RX_TIMEOUT_DESKEW 8192u
#define RX_TIMEOUT_WAIT_FRAMED 65535u
#define RX_TIMEOUT_ALIGN 2048u
#define RX_TIMEOUT_REPAIR 65535u
#define RX_TIMEOUT_RECHECK 2048u

/* RX LANE p */
#define RX_LANE_TRIM(v) ((v) & 0x7Fu)
#define RX_LANE_DESKEW(v) (((v) >> 8) & 0x7Fu)
#define RX_LANE_SLIP(v) (((v) >> 16) & 0xFu)
#define RX_LANE_WORD_DELAY(v) (((v) >> 20) & 0x3u)
#define RX_LANE_CAL_FAIL (1u << 24)
#define RX_LANE_CAL_OPPOSITE (1u << 25)
#define RX_LANE_NO_RUN (1u << 26)
#define RX_LANE_NO_COMPLETE_RUN (1u << 27)
#define RX_LANE_FRAME_FAIL (1u << 28)
#define RX_LANE_WRONG_LANE (1u << 29)
#define RX_LANE_TRAINED (1u << 30)
#define RX_LANE_FLAGS_MASK 0x7F000000u

/* The flags that map a lane out, as rtl/rx_sequencer.sv ORs them into FLAGGED */
#define RX_LANE_MAPPED_OUT \
    (RX_LANE_CAL_FAIL | RX_LANE_CAL_OPPOSITE | RX_LANE_NO_RUN | RX_LANE_FRAME_FAIL | RX_LANE_WRONG_LANE)

/* RX LANE_CODES p */
#define RX_CODES_TRAINED(v) ((v) & 0x7Fu)
#define RX_CODES_FIRST_PASS(v) (((v) >> 8) & 0x7Fu)
#define RX_CODES_LAST_PASS(v) (((v) >> 16) & 0x7Fu)
#define RX_CODES_RECEIVED_LANE(v) (((v) >> 24) & 0x1Fu)

/* RX REPLICA */
#define RX_REPLICA_R(v) ((v) & 0x7Fu)
#define RX_REPLICA_R_PRIME(v) (((v) >> 8) & 0x7Fu)
#define RX_REPLICA_R0(v) (((v) >> 16) & 0x7Fu)
#define RX_REPLICA_R_PRIME0(v) (((v) >> 24) & 0x7Fu)

#define RX_MAP_MASK 0x1Fu
#define RX_FLAGGED_MASK 0x3FFFFu

#endif
