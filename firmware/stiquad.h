/* ----------------------------------------------------------------------------
 * stiquad.h  bring-up sequences of the synthesizer
 * ------------------------------------------------------------------------- */
#ifndef STIQUAD_H
#define STIQUAD_H

#include <stdint.h>

#include "stiquad_hal.h"

/* ----------------------------------------------------------------------------
 * Error codes
 * ------------------------------------------------------------------------- */

typedef enum stiquad_error {
    STQ_OK                   = 0,
    STQ_ERR_ARGUMENT         = 1,
    STQ_ERR_BUS              = 2,
    STQ_ERR_READBACK         = 3,
    STQ_ERR_STATE            = 4,
    STQ_ERR_CAL_TIMEOUT      = 5,
    STQ_ERR_CAL_FAIL         = 6,
    STQ_ERR_CAL_RESULT       = 7,
    STQ_ERR_LOCK_TIMEOUT     = 8,
    STQ_ERR_NOT_LOCKED       = 9,
    STQ_ERR_LOSS             = 10,
    STQ_ERR_CHANNEL_RANGE    = 11,
    STQ_ERR_CHANNEL_REJECTED = 12
} stiquad_error;

/* ----------------------------------------------------------------------------
 * Settings and results
 * ------------------------------------------------------------------------- */

typedef struct stiquad_config {
    uint32_t channel;
    uint16_t settle_cycles;
    uint16_t start_cycles;
    uint16_t ramp_nominal;
    uint8_t  pump_offset;
    uint8_t  auto_relock;
    uint8_t  irq_enable;
} stiquad_config;

typedef struct stiquad_result {
    uint32_t status;
    uint32_t irq_status;
    uint8_t  band;
    uint8_t  trim;
    uint8_t  ctrim;
    uint8_t  fail_cause;
    uint8_t  loss_cause;
    uint16_t band_count;
    uint16_t chord_low;
    uint16_t chord_high;
    uint16_t ramp_count;
} stiquad_result;

typedef struct stiquad_dev {
    const stiquad_bus *bus;
    stiquad_config     config;
    uint32_t           channel;
    stiquad_result     result;
} stiquad_dev;

/* ----------------------------------------------------------------------------
 * Sequences
 * ------------------------------------------------------------------------- */

void        stiquad_default_config(stiquad_config *config);

/* A word whose nint or frac does not fit its field is one that
 * stiquad_channel_valid refuses. */
uint32_t    stiquad_channel_word(uint32_t nint, uint32_t frac);
int         stiquad_channel_valid(uint32_t word);

int         stiquad_power_up(stiquad_dev *dev, const stiquad_bus *bus,
                             const stiquad_config *config);
int         stiquad_set_channel(stiquad_dev *dev, uint32_t word);
int         stiquad_check_lock(stiquad_dev *dev);
int         stiquad_relock(stiquad_dev *dev);
int         stiquad_power_down(stiquad_dev *dev);

const char *stiquad_error_name(int error);

#endif
