/* Register file of the loop logic, scripted in reference cycles */
#include "fake_pll.h"

#include <string.h>

/* Every bus access takes one reference cycle */
#define ACCESS_CYCLES 1u

static uint32_t after(uint32_t start, uint32_t cycles)
{
    if (start == FAKE_NEVER || cycles == FAKE_NEVER || start > FAKE_NEVER - cycles)
        return FAKE_NEVER;
    return start + cycles;
}

void fake_reset(struct fake_pll *fake)
{
    memset(fake, 0, sizeof(*fake));
    fake->cal_cycles = 36000;
    fake->lock_cycles = 1500;
    fake->stale_cycles = 3;
    fake->lol_at = FAKE_NEVER;
    fake->changed_at = FAKE_NEVER;
}

static unsigned factor_field(uint32_t ctrl)
{
    return (ctrl & PLL_CTRL_FACTOR_MASK) >> PLL_CTRL_FACTOR_SHIFT;
}

uint32_t fake_status(struct fake_pll *fake)
{
    uint32_t status = 0;
    uint32_t done_at = after(fake->enabled_at, fake->cal_cycles);

    if (fake->now >= fake->lol_at) {
        fake->lol = 1;
        fake->lol_at = FAKE_NEVER;
    }
    if (fake->lol)
        status |= PLL_STATUS_LOL;
    if (!(fake->ctrl & PLL_CTRL_ENABLE))
        return status;

    /* Calibration */
    if (fake->now < done_at)
        return status | PLL_STATUS_BUSY | (uint32_t)(fake->now % PLL_FACTOR_COUNT) << PLL_STATUS_ACTIVE_SHIFT;
    status |= PLL_STATUS_CAL_DONE | fake->cal_errors << PLL_STATUS_CAL_ERRORS_SHIFT;
    if (fake->cal_errors)
        status |= PLL_STATUS_CAL_ERROR;

    /* A factor that failed calibration parks the loop */
    if (fake->cal_errors & 1u << fake->active)
        return status | (uint32_t)fake->active << PLL_STATUS_ACTIVE_SHIFT;

    /* The sequencer has not yet seen a factor write */
    if (fake->changed_at != FAKE_NEVER && fake->now < after(fake->changed_at, fake->stale_cycles))
        return status | PLL_STATUS_LOCKED | (uint32_t)fake->previous << PLL_STATUS_ACTIVE_SHIFT;

    uint32_t lock_at = after(fake->changed_at != FAKE_NEVER ? fake->changed_at : done_at,
                             fake->lock_cycles);
    status |= (uint32_t)fake->active << PLL_STATUS_ACTIVE_SHIFT;
    if (fake->now >= lock_at)
        return status | PLL_STATUS_LOCKED | PLL_STATUS_FREQ_LOCK | 3u << PLL_STATUS_GEAR_SHIFT;
    return status | PLL_STATUS_BUSY;
}

static uint32_t fake_read(void *context, uint32_t offset)
{
    struct fake_pll *fake = context;

    fake->now += ACCESS_CYCLES;
    fake->reads++;
    switch (offset) {
    case PLL_CTRL:
        return fake->ctrl & ~fake->ctrl_stuck_low & 0x1EFu;
    case PLL_STATUS:
        return fake_status(fake);
    default:
        return 0;
    }
}

static void fake_write(void *context, uint32_t offset, uint32_t value)
{
    struct fake_pll *fake = context;

    fake->now += ACCESS_CYCLES;
    fake->writes++;
    if (offset == PLL_STATUS && value & PLL_STATUS_LOL) {
        fake->lol = 0;
        return;
    }
    if (offset != PLL_CTRL)
        return;

    fake->ctrl_writes++;
    uint32_t old = fake->ctrl;
    fake->ctrl = value;
    if (!(value & PLL_CTRL_ENABLE))
        return;

    /* A new enable calibrates and closes at the factor in CTRL */
    if (!(old & PLL_CTRL_ENABLE)) {
        fake->enabled_at = fake->now;
        fake->changed_at = FAKE_NEVER;
        fake->active = factor_field(value);
        fake->lol = 0;
        return;
    }
    if (factor_field(value) != fake->active && !(fake->cal_errors & 1u << factor_field(value))) {
        fake->previous = fake->active;
        fake->active = factor_field(value);
        fake->changed_at = fake->now;
    }
}

static void fake_wait(void *context, uint32_t cycles)
{
    struct fake_pll *fake = context;

    fake->now += cycles;
    fake->waited += cycles;
}

struct pll_bus fake_bus(struct fake_pll *fake)
{
    struct pll_bus bus = {fake_read, fake_write, fake_wait, fake};
    return bus;
}
