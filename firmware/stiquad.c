/* ----------------------------------------------------------------------------
 * stiquad.c  power-up, calibration, channel change and relock
 * ------------------------------------------------------------------------- */
#include <stddef.h>
#include <string.h>

#include "stiquad.h"
#include "stiquad_regs.h"

#define POLL_US             20u
#define STABLE_READS        4u
#define OFF_POLLS           16u
#define BAND_COUNT_PERCENT  1u
#define RAMP_LOW_PERCENT    75u
#define RAMP_HIGH_PERCENT   130u
#define NO_WORD             0xFFFFFFFFu

#define TRY(call)                                   \
    do {                                            \
        int try_error = (call);                     \
        if (try_error != STQ_OK)                    \
            return try_error;                       \
    } while (0)

/* ----------------------------------------------------------------------------
 * Register access
 * ------------------------------------------------------------------------- */

static int reg_read(stiquad_dev *dev, uint32_t offset, uint32_t *value)
{
    return dev->bus->read(dev->bus->context, offset, value) ? STQ_ERR_BUS : STQ_OK;
}

static int reg_write(stiquad_dev *dev, uint32_t offset, uint32_t value)
{
    return dev->bus->write(dev->bus->context, offset, value) ? STQ_ERR_BUS : STQ_OK;
}

static int reg_write_checked(stiquad_dev *dev, uint32_t offset, uint32_t value,
                             uint32_t expected, uint32_t mask)
{
    uint32_t readback;

    TRY(reg_write(dev, offset, value));
    TRY(reg_read(dev, offset, &readback));
    return (readback & mask) == (expected & mask) ? STQ_OK : STQ_ERR_READBACK;
}

/* STATUS and the counts cross from the reference domain as plain buses, so
 * a word is taken once two reads in a row agree. */
static int reg_read_stable(stiquad_dev *dev, uint32_t offset, uint32_t *value)
{
    uint32_t previous;
    uint32_t current;
    unsigned attempt;

    TRY(reg_read(dev, offset, &previous));
    for (attempt = 0; attempt < STABLE_READS; attempt++) {
        TRY(reg_read(dev, offset, &current));
        if (current == previous) {
            *value = current;
            return STQ_OK;
        }
        previous = current;
    }
    return STQ_ERR_READBACK;
}

static void delay(stiquad_dev *dev, uint32_t microseconds)
{
    dev->bus->delay_us(dev->bus->context, microseconds);
}

static void take_status(stiquad_dev *dev, uint32_t status)
{
    dev->result.status     = status;
    dev->result.band       = (uint8_t)STQ_STATUS_BAND(status);
    dev->result.trim       = (uint8_t)STQ_STATUS_TRIM(status);
    dev->result.ctrim      = (uint8_t)STQ_STATUS_CTRIM(status);
    dev->result.fail_cause = (uint8_t)STQ_STATUS_FAIL_CAUSE(status);
    dev->result.loss_cause = (uint8_t)STQ_STATUS_LOSS_CAUSE(status);
}

/* ----------------------------------------------------------------------------
 * Channel words
 * ------------------------------------------------------------------------- */

uint32_t stiquad_channel_word(uint32_t nint, uint32_t frac)
{
    if (nint > 31u || frac > 0x1FFFu)
        return NO_WORD;
    return (nint << 13) | frac;
}

int stiquad_channel_valid(uint32_t word)
{
    uint32_t n;

    if ((word & ~STQ_CHANNEL_MASK) != 0u || STQ_CHANNEL_FRAC(word) >= STQ_MODULUS)
        return 0;
    n = STQ_CHANNEL_NINT(word) * STQ_MODULUS + STQ_CHANNEL_FRAC(word);
    return n >= STQ_WORD_MIN && n <= STQ_WORD_MAX;
}

static int write_channel(stiquad_dev *dev, uint32_t word)
{
    uint32_t status;
    uint32_t readback;

    TRY(reg_write(dev, STQ_REG_CHANNEL, word));
    TRY(reg_read(dev, STQ_REG_STATUS, &status));
    if (STQ_STATUS_CHANNEL_ERROR(status))
        return STQ_ERR_CHANNEL_REJECTED;
    TRY(reg_read(dev, STQ_REG_CHANNEL, &readback));
    if ((readback & STQ_CHANNEL_MASK) != word)
        return STQ_ERR_READBACK;
    dev->channel        = word;
    dev->config.channel = word;
    return STQ_OK;
}

/* ----------------------------------------------------------------------------
 * Calibration and lock
 * ------------------------------------------------------------------------- */

/* Worst case of one calibration in polls: start, every band, three force
 * taps on the band found and three more on the other band that brackets
 * the channel, the RC ramp at twice its nominal and the preset, a quarter
 * more for the synchronizers and the trim divider. */
static uint32_t calibration_polls(const stiquad_config *config)
{
    uint32_t cycles = config->start_cycles
                    + STQ_BANDS * (STQ_BAND_SETTLE + STQ_BAND_CYCLES + 8u)
                    + 6u * (config->settle_cycles + STQ_EDGE_TIMEOUT + STQ_KVCO_CYCLES + 8u)
                    + config->settle_cycles + 2u * config->ramp_nominal + 16u
                    + config->settle_cycles + 64u;

    cycles += cycles / 4u;
    return cycles / (POLL_US * STQ_REF_MHZ) + 1u;
}

static uint32_t lock_polls(void)
{
    return (STQ_LOCK_TIMEOUT + STQ_LOCK_TIMEOUT / 4u) / (POLL_US * STQ_REF_MHZ) + 1u;
}

static int check_calibration(stiquad_dev *dev)
{
    uint32_t status = dev->result.status;
    uint32_t word;
    uint32_t nint;
    uint32_t ramp;
    uint32_t nominal = dev->config.ramp_nominal;
    uint64_t measured;
    uint64_t expected;
    uint64_t difference;

    if (STQ_STATUS_STATE(status) != STQ_STATE_CLOSED || STQ_STATUS_BUSY(status)
            || STQ_STATUS_FAIL_CAUSE(status) != 0u || !STQ_STATUS_RC_VALID(status))
        return STQ_ERR_CAL_RESULT;

    /* band count at vfrc_mid against the channel's 4096 N / Nint */
    TRY(reg_read_stable(dev, STQ_REG_BAND_COUNT, &word));
    dev->result.band_count = (uint16_t)STQ_FIELD(word, 0, 14);
    nint       = STQ_CHANNEL_NINT(dev->channel);
    measured   = (uint64_t)dev->result.band_count * nint * STQ_MODULUS;
    expected   = (uint64_t)STQ_BAND_CYCLES
               * (nint * STQ_MODULUS + STQ_CHANNEL_FRAC(dev->channel));
    difference = measured > expected ? measured - expected : expected - measured;
    if (nint == 0u || 100u * difference > BAND_COUNT_PERCENT * expected)
        return STQ_ERR_CAL_RESULT;

    /* gain chords */
    TRY(reg_read_stable(dev, STQ_REG_CHORD, &word));
    dev->result.chord_low  = (uint16_t)STQ_CHORD_LOW(word);
    dev->result.chord_high = (uint16_t)STQ_CHORD_HIGH(word);
    if (dev->result.chord_low == 0u || dev->result.chord_low > STQ_CHORD_MAX
            || dev->result.chord_high == 0u || dev->result.chord_high > STQ_CHORD_MAX)
        return STQ_ERR_CAL_RESULT;

    /* RC ramp */
    TRY(reg_read_stable(dev, STQ_REG_RAMP_COUNT, &word));
    ramp = STQ_FIELD(word, 0, 16);
    dev->result.ramp_count = (uint16_t)ramp;
    if (100u * ramp < RAMP_LOW_PERCENT * nominal || 100u * ramp > RAMP_HIGH_PERCENT * nominal)
        return STQ_ERR_CAL_RESULT;

    /* trim table entry of the chosen band */
    TRY(reg_read_stable(dev, STQ_REG_TRIM_TABLE + 4u * dev->result.band, &word));
    if (!STQ_TABLE_VALID(word) || STQ_TABLE_TRIM(word) != dev->result.trim)
        return STQ_ERR_CAL_RESULT;
    return STQ_OK;
}

/* The end of a calibration is taken from its interrupt, because STATUS
 * still shows the old lock for a few cycles after a channel write. */
static int wait_calibration(stiquad_dev *dev)
{
    uint32_t polls = calibration_polls(&dev->config);
    uint32_t irq = 0u;
    uint32_t status;
    uint32_t poll;

    for (poll = 0; poll <= polls; poll++) {
        TRY(reg_read(dev, STQ_REG_IRQ_STATUS, &irq));
        if (irq & (STQ_IRQ_CAL_DONE | STQ_IRQ_CAL_FAIL))
            break;
        delay(dev, POLL_US);
    }
    dev->result.irq_status = irq;
    if (!(irq & (STQ_IRQ_CAL_DONE | STQ_IRQ_CAL_FAIL)))
        return STQ_ERR_CAL_TIMEOUT;

    TRY(reg_read_stable(dev, STQ_REG_STATUS, &status));
    take_status(dev, status);
    if ((irq & STQ_IRQ_CAL_FAIL) || STQ_STATUS_CAL_FAIL(status))
        return STQ_ERR_CAL_FAIL;
    return check_calibration(dev);
}

static int wait_lock(stiquad_dev *dev)
{
    uint32_t polls = lock_polls();
    uint32_t status = 0u;
    uint32_t irq;
    uint32_t poll;

    for (poll = 0; poll <= polls; poll++) {
        TRY(reg_read_stable(dev, STQ_REG_STATUS, &status));
        take_status(dev, status);
        if (STQ_STATUS_LOCKED(status))
            break;
        if (STQ_STATUS_STATE(status) != STQ_STATE_CLOSED && !STQ_STATUS_BUSY(status))
            return STQ_ERR_STATE;
        delay(dev, POLL_US);
    }

    TRY(reg_read(dev, STQ_REG_IRQ_STATUS, &irq));
    dev->result.irq_status = irq;
    if (irq & STQ_IRQ_LOSS)
        return STQ_ERR_LOSS;
    if (!STQ_STATUS_LOCKED(status))
        return STQ_ERR_LOCK_TIMEOUT;
    if (!(irq & STQ_IRQ_LOCK))
        return STQ_ERR_READBACK;
    return STQ_OK;
}

/* ----------------------------------------------------------------------------
 * Sequences
 * ------------------------------------------------------------------------- */

/* Offset code 3 is the 12 uA that the filter design assumes */
void stiquad_default_config(stiquad_config *config)
{
    config->channel       = stiquad_channel_word(26u, 3276u);
    config->settle_cycles = 4096u;
    config->start_cycles  = 2048u;
    config->ramp_nominal  = 705u;
    config->pump_offset   = 3u;
    config->auto_relock   = 0u;
    config->irq_enable    = STQ_IRQ_ALL;
}

int stiquad_power_up(stiquad_dev *dev, const stiquad_bus *bus, const stiquad_config *config)
{
    uint32_t value;
    uint32_t control;

    if (dev == NULL || bus == NULL || config == NULL || bus->read == NULL
            || bus->write == NULL || bus->delay_us == NULL)
        return STQ_ERR_ARGUMENT;
    if (config->pump_offset > 3u || config->irq_enable > STQ_IRQ_ALL
            || config->ramp_nominal == 0u || config->auto_relock > 1u)
        return STQ_ERR_ARGUMENT;
    if (!stiquad_channel_valid(config->channel))
        return STQ_ERR_CHANNEL_RANGE;

    memset(dev, 0, sizeof *dev);
    dev->bus    = bus;
    dev->config = *config;

    /* off, from reset or a power-down */
    TRY(reg_read(dev, STQ_REG_CTRL, &value));
    if (value & STQ_CTRL_ENABLE)
        return STQ_ERR_STATE;
    TRY(reg_read_stable(dev, STQ_REG_STATUS, &value));
    take_status(dev, value);
    if (STQ_STATUS_STATE(value) != STQ_STATE_OFF)
        return STQ_ERR_STATE;
    TRY(reg_read(dev, STQ_REG_CHANNEL, &value));
    dev->channel = value & STQ_CHANNEL_MASK;

    /* settings */
    value = (uint32_t)config->settle_cycles | (uint32_t)config->start_cycles << 16;
    TRY(reg_write_checked(dev, STQ_REG_TIMING, value, value, 0xFFFFFFFFu));
    TRY(reg_write_checked(dev, STQ_REG_RAMP_NOMINAL, config->ramp_nominal,
                          config->ramp_nominal, 0xFFFFu));
    TRY(reg_write_checked(dev, STQ_REG_CONFIG, config->pump_offset, config->pump_offset, 0x3u));
    TRY(reg_write_checked(dev, STQ_REG_IRQ_ENABLE, config->irq_enable, config->irq_enable,
                          STQ_IRQ_ALL));
    TRY(write_channel(dev, config->channel));
    TRY(reg_write_checked(dev, STQ_REG_IRQ_STATUS, STQ_IRQ_ALL, 0u, STQ_IRQ_ALL));

    /* enable, then calibration and lock */
    control = STQ_CTRL_ENABLE | (config->auto_relock ? STQ_CTRL_AUTO_RELOCK : 0u);
    TRY(reg_write_checked(dev, STQ_REG_CTRL, control, control, 0x7u));
    TRY(wait_calibration(dev));
    return wait_lock(dev);
}

int stiquad_set_channel(stiquad_dev *dev, uint32_t word)
{
    uint32_t control;

    if (dev == NULL || dev->bus == NULL)
        return STQ_ERR_ARGUMENT;
    if (!stiquad_channel_valid(word))
        return STQ_ERR_CHANNEL_RANGE;

    TRY(reg_read(dev, STQ_REG_CTRL, &control));
    if (!(control & STQ_CTRL_ENABLE))
        return STQ_ERR_STATE;
    TRY(reg_write(dev, STQ_REG_IRQ_STATUS, STQ_IRQ_ALL));
    TRY(write_channel(dev, word));
    TRY(wait_calibration(dev));
    return wait_lock(dev);
}

int stiquad_check_lock(stiquad_dev *dev)
{
    uint32_t irq;
    uint32_t status;
    uint32_t channel;

    if (dev == NULL || dev->bus == NULL)
        return STQ_ERR_ARGUMENT;

    TRY(reg_read(dev, STQ_REG_IRQ_STATUS, &irq));
    TRY(reg_read_stable(dev, STQ_REG_STATUS, &status));
    take_status(dev, status);
    dev->result.irq_status = irq;
    if (irq & STQ_IRQ_LOSS) {
        TRY(reg_write(dev, STQ_REG_IRQ_STATUS, STQ_IRQ_LOSS));
        return STQ_ERR_LOSS;
    }
    if (STQ_STATUS_CHANNEL_ERROR(status))
        return STQ_ERR_CHANNEL_REJECTED;
    if (STQ_STATUS_CAL_FAIL(status))
        return STQ_ERR_CAL_FAIL;

    /* a band step measures the gain again with the loop open for about 0.5 ms */
    if (STQ_STATUS_BUSY(status) && (irq & STQ_IRQ_BAND_STEP))
        return STQ_ERR_NOT_LOCKED;
    if (STQ_STATUS_STATE(status) != STQ_STATE_CLOSED)
        return STQ_ERR_STATE;
    if (!STQ_STATUS_LOCKED(status))
        return STQ_ERR_NOT_LOCKED;

    TRY(reg_read(dev, STQ_REG_CHANNEL, &channel));
    return (channel & STQ_CHANNEL_MASK) == dev->channel ? STQ_OK : STQ_ERR_READBACK;
}

int stiquad_relock(stiquad_dev *dev)
{
    uint32_t control;
    uint32_t channel;

    if (dev == NULL || dev->bus == NULL)
        return STQ_ERR_ARGUMENT;

    TRY(reg_read(dev, STQ_REG_CTRL, &control));
    if (!(control & STQ_CTRL_ENABLE))
        return STQ_ERR_STATE;
    control &= STQ_CTRL_ENABLE | STQ_CTRL_AUTO_RELOCK;

    /* recalibrate reads back as 0 */
    TRY(reg_write(dev, STQ_REG_IRQ_STATUS, STQ_IRQ_ALL));
    TRY(reg_write_checked(dev, STQ_REG_CTRL, control | STQ_CTRL_RECALIBRATE, control, 0x7u));
    TRY(wait_calibration(dev));
    TRY(wait_lock(dev));

    TRY(reg_read(dev, STQ_REG_CHANNEL, &channel));
    return (channel & STQ_CHANNEL_MASK) == dev->channel ? STQ_OK : STQ_ERR_READBACK;
}

int stiquad_power_down(stiquad_dev *dev)
{
    uint32_t status = 0u;
    unsigned poll;

    if (dev == NULL || dev->bus == NULL)
        return STQ_ERR_ARGUMENT;

    TRY(reg_write_checked(dev, STQ_REG_CTRL, 0u, 0u, 0x7u));
    for (poll = 0; poll < OFF_POLLS; poll++) {
        TRY(reg_read_stable(dev, STQ_REG_STATUS, &status));
        if (STQ_STATUS_STATE(status) == STQ_STATE_OFF && !STQ_STATUS_LOCKED(status))
            break;
        delay(dev, 1u);
    }
    take_status(dev, status);
    if (STQ_STATUS_STATE(status) != STQ_STATE_OFF || STQ_STATUS_LOCKED(status)
            || STQ_STATUS_BUSY(status))
        return STQ_ERR_STATE;
    return STQ_OK;
}

/* ----------------------------------------------------------------------------
 * Names
 * ------------------------------------------------------------------------- */

const char *stiquad_error_name(int error)
{
    static const char *const names[] = {
        "ok",
        "bad argument",
        "bus error",
        "readback differs",
        "unexpected state",
        "calibration time-out",
        "calibration failed",
        "calibration result out of range",
        "lock time-out",
        "not locked",
        "loss of lock",
        "channel out of range",
        "channel rejected by the logic",
    };

    if (error < 0 || (size_t)error >= sizeof names / sizeof names[0])
        return "unknown error";
    return names[error];
}
