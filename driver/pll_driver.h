/* Driver of the fabric clock generator */
#ifndef PLL_DRIVER_H
#define PLL_DRIVER_H

#include <stdint.h>

/* Registers */
#define PLL_CTRL   0x00u
#define PLL_STATUS 0x04u
#define PLL_CODES  0x08u
#define PLL_GAINS  0x0Cu
#define PLL_CAL    0x10u

/* CTRL fields */
#define PLL_CTRL_ENABLE       (1u << 0)
#define PLL_CTRL_FACTOR_SHIFT 1
#define PLL_CTRL_FACTOR_MASK  (7u << PLL_CTRL_FACTOR_SHIFT)
#define PLL_CTRL_RECALIBRATE  (1u << 4)
#define PLL_CTRL_PRESET       (1u << 5)
#define PLL_CTRL_GEAR_SHIFT   6
#define PLL_CTRL_GEAR_MASK    (3u << PLL_CTRL_GEAR_SHIFT)
#define PLL_CTRL_SKIP_CAL     (1u << 8)

/* STATUS fields */
#define PLL_STATUS_LOCKED          (1u << 0)
#define PLL_STATUS_LOL             (1u << 1)
#define PLL_STATUS_CAL_DONE        (1u << 2)
#define PLL_STATUS_CAL_ERROR       (1u << 3)
#define PLL_STATUS_CAL_ERRORS_SHIFT 4
#define PLL_STATUS_CAL_ERRORS_MASK (0x3Fu << PLL_STATUS_CAL_ERRORS_SHIFT)
#define PLL_STATUS_BUSY            (1u << 10)
#define PLL_STATUS_ACTIVE_SHIFT    11
#define PLL_STATUS_ACTIVE_MASK     (7u << PLL_STATUS_ACTIVE_SHIFT)
#define PLL_STATUS_GEAR_SHIFT      14
#define PLL_STATUS_GEAR_MASK       (3u << PLL_STATUS_GEAR_SHIFT)
#define PLL_STATUS_HOPS_SHIFT      16
#define PLL_STATUS_HOPS_MASK       (0xFFu << PLL_STATUS_HOPS_SHIFT)
#define PLL_STATUS_FREQ_LOCK       (1u << 24)
#define PLL_STATUS_OFFSET_MEASURED (1u << 25)
#define PLL_STATUS_RECAL_PENDING   (1u << 26)

#define PLL_FACTOR_COUNT 6
#define PLL_REF_KHZ      250000u

/* Target frequency range of the policy */
#define PLL_TARGET_MIN_KHZ 2000000u
#define PLL_TARGET_MAX_KHZ 4000000u

/* Occupancy in hundredths of a percent of the queue's depth */
#define PLL_OCCUPANCY_FULL 10000u

/* Register access and a wait counted in reference cycles */
struct pll_bus {
    uint32_t (*read32)(void *context, uint32_t offset);
    void (*write32)(void *context, uint32_t offset, uint32_t value);
    void (*wait_cycles)(void *context, uint32_t cycles);
    void *context;
};

/* Time-outs as counts of polls, each poll_cycles reference cycles apart */
struct pll_limits {
    uint32_t poll_cycles;
    uint32_t cal_polls;
    uint32_t lock_polls;
};

enum pll_result {
    PLL_OK = 0,
    PLL_INVALID_FACTOR,
    PLL_UNREACHABLE,
    PLL_CAL_TIMEOUT,
    PLL_LOCK_TIMEOUT,
    PLL_LOSS_OF_LOCK,
    PLL_READBACK,
    PLL_NOT_ENABLED,
    PLL_INVALID_ARGUMENT
};

struct pll {
    struct pll_bus bus;
    struct pll_limits limits;
    uint32_t ctrl;
    uint32_t status;
    uint32_t polls;
    unsigned factor;
};

struct pll_policy {
    uint32_t target_khz;
    uint32_t occupancy;
    unsigned factor;
    int started;
};

/* Factors */
int pll_factor_index(unsigned n);
unsigned pll_factor_of_index(unsigned index);
uint32_t pll_factor_khz(unsigned n);

/* Bring-up and factor selection */
void pll_default_limits(struct pll_limits *limits);
int pll_init(struct pll *pll, const struct pll_bus *bus, const struct pll_limits *limits);
int pll_bring_up(struct pll *pll, unsigned n);
int pll_select_factor(struct pll *pll, unsigned n);
int pll_check(struct pll *pll);
void pll_clear_lol(struct pll *pll);
void pll_disable(struct pll *pll);
const char *pll_result_name(int result);

/* Attack/decay policy */
void pll_policy_init(struct pll_policy *policy, unsigned n);
unsigned pll_nearest_factor(uint32_t target_khz);
unsigned pll_policy_step(struct pll_policy *policy, uint32_t occupancy);
int pll_tick(struct pll *pll, struct pll_policy *policy, uint32_t occupancy, unsigned *requested);

#endif
