/* Register file of the loop logic, scripted in reference cycles */
#ifndef FAKE_PLL_H
#define FAKE_PLL_H

#include <stdint.h>

#include "pll_driver.h"

#define FAKE_NEVER UINT32_MAX

struct fake_pll {
    /* Script */
    uint32_t cal_cycles;
    uint32_t lock_cycles;
    uint32_t stale_cycles;
    uint32_t cal_errors;
    uint32_t lol_at;
    uint32_t ctrl_stuck_low;

    /* State */
    uint32_t now;
    uint32_t ctrl;
    uint32_t enabled_at;
    uint32_t changed_at;
    unsigned active;
    unsigned previous;
    int lol;

    /* Counts */
    uint32_t reads;
    uint32_t writes;
    uint32_t ctrl_writes;
    uint32_t waited;
};

void fake_reset(struct fake_pll *fake);
struct pll_bus fake_bus(struct fake_pll *fake);
uint32_t fake_status(struct fake_pll *fake);

#endif
