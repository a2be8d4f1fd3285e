/* ----------------------------------------------------------------------------
 * stiquad_hal.h  bus access for the bring-up code
 * ------------------------------------------------------------------------- */
#ifndef STIQUAD_HAL_H
#define STIQUAD_HAL_H

#include <stdint.h>

/* read and write return 0, or nonzero on pslverr or a transfer that never
 * completes. Offsets are in bytes. */
typedef struct stiquad_bus {
    void *context;
    int  (*read)(void *context, uint32_t offset, uint32_t *value);
    int  (*write)(void *context, uint32_t offset, uint32_t value);
    void (*delay_us)(void *context, uint32_t microseconds);
} stiquad_bus;

#endif
