Purlin register map
===================

Each die of a Purlin slice has one APB register block on its 125 MHz clock. This guide lists every register and field of both dies, first the transmit die and then the receive die. The tables are written by hand from the RTL, and the register map test (``tests/test_register_map.py``) reads them back out of this file and checks each one against the RTL by simulation, so keep the tables' layout when you edit them.

Bus behaviour
-------------

Both blocks answer every transfer with zero wait states, so ``pready`` is always high. Each block decodes the address and takes the read data at the end of the setup phase, and drives ``prdata`` and ``pslverr`` from registers in the access phase, so a read returns the register as it stood one clock before the access phase. ``paddr`` is a 12-bit byte address and every register is 32 bits wide on a word address. A transfer to an address that no table below lists, or to a listed address whose two low bits are not zero, sets ``pslverr`` in its access phase and changes nothing. A write to a read-only register is ignored without an error. Bits that no field names read as zero and ignore writes.

An address written as ``0x040 + 4p, p = 0 to 17`` stands for one register for each value of ``p``, 4 bytes apart. A reset value written as ``k`` or ``p`` is the register's own index.

Transmit die
------------

You set the transmitter's pattern in CTRL and its lane map in MAP. In mission mode a physical lane that a MAP entry names carries that logical lane's data, and every other lane carries PRBS7. MODE 1, PRBS7 on every lane, is the mode the receiver's offset trim and deskew sweep need, and it is the mode at reset. MODE 2 sends the framed pattern that the receiver aligns on.

.. list-table:: Transmit registers
   :header-rows: 1

   * - Address
     - Register
     - Access
     - Reset
     - Meaning
   * - 0x000
     - ID
     - RO
     - 0x50524C54
     - identity of the transmit die, "PRLT"
   * - 0x004
     - CTRL
     - RW
     - 0x00000001
     - pattern select
   * - 0x100 + 4k, k = 0 to 15
     - MAP k
     - RW
     - k
     - physical lane that carries logical lane k

.. list-table:: Transmit fields
   :header-rows: 1

   * - Register
     - Bits
     - Field
     - Access
     - Reset
     - Meaning
   * - ID
     - [31:0]
     - ID
     - RO
     - 0x50524C54
     - identity
   * - CTRL
     - [1:0]
     - MODE
     - RW
     - 1
     - 0 mission data through the map, 1 PRBS7 on every lane, 2 framed pattern, 3 reserved and sends PRBS7 as 1 does
   * - MAP k
     - [4:0]
     - LANE
     - RW
     - k
     - physical lane that carries logical lane k: k, k + 1 or k + 2, or a spare lane 16 or 17

Each MAP entry reaches the lanes where a shift repair or a spare puts a logical lane. An entry that names any other lane is stored and read back but moves no data, and that lane carries PRBS7 in MODE 0 unless another entry reaches it. When two MAP entries name one physical lane, the lower logical lane wins. In MODE 2 a lane sends frames with the logical lane number whose MAP entry names it, or with its own physical number when none does, so leave MAP at k = k while the receiver trains.

Receive die
-----------

You start and steer training in CTRL and SWEEP, and you read its progress and results in the other registers. The control and the registers run on the die's local clock, so every register stays readable with the forwarded clock dead.

.. list-table:: Receive registers
   :header-rows: 1

   * - Address
     - Register
     - Access
     - Reset
     - Meaning
   * - 0x000
     - ID
     - RO
     - 0x50524C52
     - identity of the receive die, "PRLR"
   * - 0x004
     - CTRL
     - RW
     - 0x00000004
     - training control and the host's replies
   * - 0x008
     - STATUS
     - RO
     - 0x00000000
     - training state and flags
   * - 0x00C
     - TRAIN_CYCLES
     - RO
     - 0x00000000
     - length of the last training
   * - 0x010
     - FLAGGED
     - RO
     - 0x00000000
     - lanes flagged by training
   * - 0x014
     - REPLICA
     - RO
     - 0x00000000
     - replica lock points, now and at the end of deskew training
   * - 0x018
     - SWEEP
     - RW
     - 0x00000018
     - threshold bias during the deskew sweep
   * - 0x040 + 4p, p = 0 to 17
     - LANE p
     - RO
     - 0x00000000
     - trim, deskew, alignment and flags of physical lane p
   * - 0x0C0 + 4p, p = 0 to 15
     - LANE_CODES p
     - RO
     - 0x00000000
     - deskew run and received lane number of physical lane p
   * - 0x100 + 4k, k = 0 to 15
     - MAP k
     - RO
     - k
     - physical lane that carries logical lane k
   * - 0x140 + 4(p - 16), p = 16 to 17
     - LANE_CODES p
     - RO
     - 0x00000000
     - as LANE_CODES p above, for the two spare lanes

.. list-table:: Receive fields
   :header-rows: 1

   * - Register
     - Bits
     - Field
     - Access
     - Reset
     - Meaning
   * - ID
     - [31:0]
     - ID
     - RO
     - 0x50524C52
     - identity
   * - CTRL
     - [0]
     - START
     - RW
     - 0
     - set to train, clear to return to IDLE, which holds the data path in reset
   * - CTRL
     - [1]
     - REFSEL
     - RW
     - 0
     - compare the pads against the ladder's vref instead of vmid in mission mode
   * - CTRL
     - [2]
     - TRACK
     - RW
     - 1
     - follow the replica line in LINK_UP
   * - CTRL
     - [3]
     - FRAMED_READY
     - RW
     - 0
     - your reply to WANT_FRAMED, cleared when the sequencer leaves IDLE
   * - CTRL
     - [4]
     - MAP_WRITTEN
     - RW
     - 0
     - your reply to WANT_MAP, cleared when the sequencer leaves IDLE
   * - STATUS
     - [3:0]
     - STATE
     - RO
     - 0
     - sequencer state, 0 IDLE to 9 FAILED
   * - STATUS
     - [4]
     - BUSY
     - RO
     - 0
     - training under way, states 1 to 7
   * - STATUS
     - [5]
     - LINK_UP
     - RO
     - 0
     - training ended with the link up
   * - STATUS
     - [6]
     - FAILED
     - RO
     - 0
     - training ended without the link
   * - STATUS
     - [7]
     - CLOCK_DEAD
     - RO
     - 0
     - the forwarded clock stopped
   * - STATUS
     - [8]
     - WANT_FRAMED
     - RO
     - 0
     - set the transmitter to MODE 2, then set FRAMED_READY
   * - STATUS
     - [9]
     - WANT_MAP
     - RO
     - 0
     - copy MAP to the transmitter, then set MAP_WRITTEN
   * - STATUS
     - [10]
     - TOO_MANY_BAD
     - RO
     - 0
     - more than two lanes flagged
   * - STATUS
     - [11]
     - TIMEOUT
     - RO
     - 0
     - a training state ran out of time
   * - STATUS
     - [15:12]
     - TIMEOUT_STATE
     - RO
     - 0
     - the state that ran out of time
   * - STATUS
     - [16]
     - NO_LOCK
     - RO
     - 0
     - the replica had not locked when its scan reached code 127, so the deskew sweep ran on the fallback of 40 codes a UI
   * - TRAIN_CYCLES
     - [31:0]
     - TRAIN_CYCLES
     - RO
     - 0
     - local cycles from START to LINK_UP or FAILED
   * - FLAGGED
     - [17:0]
     - FLAGGED
     - RO
     - 0
     - one bit for each physical lane with any of the five flags of LANE p
   * - REPLICA
     - [6:0]
     - R
     - RO
     - 0
     - replica code where the rising-edge sample turns to 1
   * - REPLICA
     - [14:8]
     - R_PRIME
     - RO
     - 0
     - replica code where the falling-edge sample turns to 1
   * - REPLICA
     - [22:16]
     - R_TRAINED
     - RO
     - 0
     - R when deskew training ended
   * - REPLICA
     - [30:24]
     - R_PRIME_TRAINED
     - RO
     - 0
     - R_PRIME when deskew training ended
   * - SWEEP
     - [6:0]
     - SWEEP
     - RW
     - 24
     - trim codes added to every trimmed lane while the deskew sweep runs, 0 to sweep at the trimmed threshold
   * - LANE p
     - [6:0]
     - TRIM
     - RO
     - 0
     - trim code the offset loop found, without the SWEEP bias
   * - LANE p
     - [14:8]
     - DESKEW
     - RO
     - 0
     - deskew code now, which tracking moves in LINK_UP
   * - LANE p
     - [19:16]
     - SLIP
     - RO
     - 0
     - bit slip found by the marker search
   * - LANE p
     - [21:20]
     - WORD_DELAY
     - RO
     - 0
     - words of delay that align the lane's markers
   * - LANE p
     - [24]
     - CAL_FAIL
     - RO
     - 0
     - the trim reached code 0 or 127 or ran out of its 40 steps
   * - LANE p
     - [25]
     - CAL_OPPOSITE
     - RO
     - 0
     - the two slicers saturated in opposite directions
   * - LANE p
     - [26]
     - NO_RUN
     - RO
     - 0
     - no deskew code passed PRBS7
   * - LANE p
     - [27]
     - NO_COMPLETE_RUN
     - RO
     - 0
     - every passing run touched an end of the line, so the longest was taken
   * - LANE p
     - [28]
     - FRAME_FAIL
     - RO
     - 0
     - the framed check failed
   * - LANE p
     - [29]
     - WRONG_LANE
     - RO
     - 0
     - the frames carried another lane number
   * - LANE p
     - [30]
     - TRAINED
     - RO
     - 0
     - the lane is in use and the link is up
   * - LANE_CODES p
     - [6:0]
     - TRAINED_CODE
     - RO
     - 0
     - deskew code c0 at the end of training
   * - LANE_CODES p
     - [14:8]
     - FIRST_PASS
     - RO
     - 0
     - first passing code of the chosen run
   * - LANE_CODES p
     - [22:16]
     - LAST_PASS
     - RO
     - 0
     - last passing code of the chosen run
   * - LANE_CODES p
     - [28:24]
     - RECEIVED_LANE
     - RO
     - 0
     - lane number that the lane's frames carried
   * - MAP k
     - [4:0]
     - LANE
     - RO
     - k
     - physical lane that carries logical lane k on ``rx_data``, or 31 when no good lane is left for it

Training and the registers
--------------------------

You train the link with the same few writes each time. Set START, answer WANT_FRAMED by setting the transmitter to MODE 2 and then FRAMED_READY, and answer WANT_MAP by copying the receiver's MAP into the transmitter's and then setting MAP_WRITTEN. STATUS then shows LINK_UP or FAILED. The sequencer clears FRAMED_READY and MAP_WRITTEN when it leaves IDLE, and that clear wins over a write in the same cycle, so you may write CTRL read-modify-write without an old reply passing a new training early.

STATUS, TRAIN_CYCLES, FLAGGED, REPLICA, LANE p, LANE_CODES p and MAP k hold what the last training found and keep it in FAILED. After TOO_MANY_BAD the logical lanes that no good lane is left for read 31 in MAP k, a lane number that does not exist, so no physical lane appears twice in the map. Their reset values stand only until training starts, so the register map test reads them at reset only. When the sequencer leaves IDLE it clears TRAIN_CYCLES, MAP and the flags in STATUS, and each training step clears the lane flags it sets when it starts.

The plan put LANE_CODES p at 0x0C0 + 4p for all 18 lanes, but for the spare lanes 16 and 17 those are the addresses of MAP 0 and MAP 1. MAP keeps the addresses that match the transmitter's, and you read the spares' LANE_CODES at 0x140 and 0x144.

To retrain, clear START, set the transmitter to MODE 1 with MAP k = k, and set START again.
