/* ----------------------------------------------------------------------------
 * stiquad_regs.h  register map and fixed windows of the logic
 * ------------------------------------------------------------------------- */
#ifndef STIQUAD_REGS_H
#define STIQUAD_REGS_H

/* ----------------------------------------------------------------------------
 * Offsets
 * ------------------------------------------------------------------------- */

#define STQ_REG_CTRL          0x00u
#define STQ_REG_CHANNEL       0x04u
#define STQ_REG_CONFIG        0x08u
#define STQ_REG_TIMING        0x0Cu
#define STQ_REG_RAMP_NOMINAL  0x10u
#define STQ_REG_STATUS        0x14u
#define STQ_REG_IRQ_STATUS    0x18u
#define STQ_REG_IRQ_ENABLE    0x1Cu
#define STQ_REG_BAND_COUNT    0x20u
#define STQ_REG_CHORD         0x24u
#define STQ_REG_RAMP_COUNT    0x28u
#define STQ_REG_TRIM_TABLE    0x80u

/* ----------------------------------------------------------------------------
 * Fields
 * ------------------------------------------------------------------------- */

#define STQ_FIELD(word, shift, width)  (((word) >> (shift)) & ((1u << (width)) - 1u))

#define STQ_CTRL_ENABLE        (1u << 0)
#define STQ_CTRL_AUTO_RELOCK   (1u << 1)
#define STQ_CTRL_RECALIBRATE   (1u << 2)

#define STQ_CHANNEL_MASK       0x3FFFFu
#define STQ_CHANNEL_NINT(word) STQ_FIELD(word, 13, 5)
#define STQ_CHANNEL_FRAC(word) STQ_FIELD(word, 0, 13)

#define STQ_STATUS_STATE(s)          STQ_FIELD(s, 0, 4)
#define STQ_STATUS_LOCKED(s)         STQ_FIELD(s, 4, 1)
#define STQ_STATUS_BUSY(s)           STQ_FIELD(s, 5, 1)
#define STQ_STATUS_CAL_FAIL(s)       STQ_FIELD(s, 6, 1)
#define STQ_STATUS_FAIL_CAUSE(s)     STQ_FIELD(s, 7, 4)
#define STQ_STATUS_BAND(s)           STQ_FIELD(s, 11, 5)
#define STQ_STATUS_TRIM(s)           STQ_FIELD(s, 16, 6)
#define STQ_STATUS_CTRIM(s)          STQ_FIELD(s, 22, 3)
#define STQ_STATUS_RC_VALID(s)       STQ_FIELD(s, 25, 1)
#define STQ_STATUS_LOSS_CAUSE(s)     STQ_FIELD(s, 26, 2)
#define STQ_STATUS_CHANNEL_ERROR(s)  STQ_FIELD(s, 28, 1)
#define STQ_STATUS_VCTRL_LOW(s)      STQ_FIELD(s, 29, 1)
#define STQ_STATUS_VCTRL_HIGH(s)     STQ_FIELD(s, 30, 1)

#define STQ_IRQ_LOCK           (1u << 0)
#define STQ_IRQ_LOSS           (1u << 1)
#define STQ_IRQ_CAL_DONE       (1u << 2)
#define STQ_IRQ_CAL_FAIL       (1u << 3)
#define STQ_IRQ_CHANNEL_ERROR  (1u << 4)
#define STQ_IRQ_BAND_STEP      (1u << 5)
#define STQ_IRQ_ALL            0x3Fu

#define STQ_CHORD_LOW(word)    STQ_FIELD(word, 0, 16)
#define STQ_CHORD_HIGH(word)   STQ_FIELD(word, 16, 16)

#define STQ_TABLE_TRIM(word)   STQ_FIELD(word, 0, 6)
#define STQ_TABLE_VALID(word)  STQ_FIELD(word, 8, 1)

/* ----------------------------------------------------------------------------
 * States and windows of the sequencer, in reference cycles
 * ------------------------------------------------------------------------- */

#define STQ_STATE_OFF          0u
#define STQ_STATE_CLOSED       12u
#define STQ_STATE_FAIL         13u

#define STQ_BANDS              32u
#define STQ_BAND_SETTLE        64u
#define STQ_BAND_CYCLES        4096u
#define STQ_KVCO_CYCLES        16384u
#define STQ_EDGE_TIMEOUT       64u
#define STQ_LOCK_TIMEOUT       65536u
#define STQ_CHORD_MAX          4095u

/* channel words Nint x 8191 + X from 3.200 to 3.360 GHz */
#define STQ_MODULUS            8191u
#define STQ_WORD_MIN           209689u
#define STQ_WORD_MAX           220174u

#define STQ_REF_MHZ            125u

#endif
