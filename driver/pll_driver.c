/* Bring-up, factor selection and the attack/decay policy */
#include "pll_driver.h"

#include <stddef.h>

/* Occupancy is in 0.01% of the queue's depth and a tie between factors takes the faster one */
#define ATTACK_CHANGE   170u
#define ATTACK_NUM      107u
#define ATTACK_DEN      100u
#define DECAY_NUM       9983u
#define DECAY_DEN       10000u

/* A poll must come after the sequencer has seen the write, or STATUS still
 * shows the previous calibration and lock */
#define MIN_POLL_CYCLES 4u

static const unsigned factors[PLL_FACTOR_COUNT] = {8, 9, 10, 12, 14, 16};

/* Factors */
int pll_factor_index(unsigned n)
{
    for (int index = 0; index < PLL_FACTOR_COUNT; index++)
        if (factors[index] == n)
            return index;
    return -1;
}

unsigned pll_factor_of_index(unsigned index)
{
    return index < PLL_FACTOR_COUNT ? factors[index] : 0u;
}

uint32_t pll_factor_khz(unsigned n)
{
    return pll_factor_index(n) < 0 ? 0u : n * PLL_REF_KHZ;
}

/* Register access */
static uint32_t read_status(struct pll *pll)
{
    pll->status = pll->bus.read32(pll->bus.context, PLL_STATUS);
    return pll->status;
}

static uint32_t cal_error_bit(int index)
{
    return 1u << (PLL_STATUS_CAL_ERRORS_SHIFT + (unsigned)index);
}

static unsigned active_index(uint32_t status)
{
    return (status & PLL_STATUS_ACTIVE_MASK) >> PLL_STATUS_ACTIVE_SHIFT;
}

static int write_ctrl(struct pll *pll, uint32_t value)
{
    pll->bus.write32(pll->bus.context, PLL_CTRL, value);
    pll->ctrl = value;
    if ((pll->bus.read32(pll->bus.context, PLL_CTRL) & 0x1FFu) != value)
        return PLL_READBACK;
    return PLL_OK;
}

static void poll_wait(struct pll *pll)
{
    pll->bus.wait_cycles(pll->bus.context, pll->limits.poll_cycles);
    pll->polls++;
}

/* The first STATUS after a factor write can still show lock at the old
 * factor, so lock counts only with the new factor active */
static int wait_lock(struct pll *pll, int index)
{
    for (uint32_t poll = 0; poll < pll->limits.lock_polls; poll++) {
        poll_wait(pll);
        uint32_t status = read_status(pll);

        if (status & PLL_STATUS_LOL)
            return PLL_LOSS_OF_LOCK;
        if (status & cal_error_bit(index))
            return PLL_UNREACHABLE;
        if ((status & PLL_STATUS_LOCKED) && active_index(status) == (unsigned)index) {
            pll->factor = factors[index];
            return PLL_OK;
        }
    }
    return PLL_LOCK_TIMEOUT;
}

/* Bring-up and factor selection */
void pll_default_limits(struct pll_limits *limits)
{
    /* Calibration of all six factors takes about 160 us and a relock a few us */
    limits->poll_cycles = 64;
    limits->cal_polls = 1024;
    limits->lock_polls = 256;
}

int pll_init(struct pll *pll, const struct pll_bus *bus, const struct pll_limits *limits)
{
    if (pll == NULL || bus == NULL || bus->read32 == NULL || bus->write32 == NULL
        || bus->wait_cycles == NULL)
        return PLL_INVALID_ARGUMENT;

    pll->bus = *bus;
    if (limits != NULL)
        pll->limits = *limits;
    else
        pll_default_limits(&pll->limits);
    pll->ctrl = 0;
    pll->status = 0;
    pll->polls = 0;
    pll->factor = 0;

    if (pll->limits.poll_cycles < MIN_POLL_CYCLES || pll->limits.cal_polls == 0
        || pll->limits.lock_polls == 0)
        return PLL_INVALID_ARGUMENT;
    return PLL_OK;
}

int pll_bring_up(struct pll *pll, unsigned n)
{
    int index = pll_factor_index(n);

    if (index < 0)
        return PLL_INVALID_FACTOR;
    pll->factor = 0;
    pll->polls = 0;

    /* A disable first, so that a running loop calibrates again */
    pll->bus.write32(pll->bus.context, PLL_CTRL, 0);
    int result = write_ctrl(pll, PLL_CTRL_ENABLE | (uint32_t)index << PLL_CTRL_FACTOR_SHIFT);
    if (result != PLL_OK)
        return result;

    /* Calibration, which stops early once the factor has failed */
    for (uint32_t poll = 0;; poll++) {
        if (poll == pll->limits.cal_polls)
            return PLL_CAL_TIMEOUT;
        poll_wait(pll);
        uint32_t status = read_status(pll);

        if (status & cal_error_bit(index))
            return PLL_UNREACHABLE;
        if (status & PLL_STATUS_CAL_DONE)
            break;
    }

    /* The sequencer closes the loop at the factor in CTRL */
    return wait_lock(pll, index);
}

int pll_select_factor(struct pll *pll, unsigned n)
{
    int index = pll_factor_index(n);

    if (index < 0)
        return PLL_INVALID_FACTOR;
    if (!(pll->ctrl & PLL_CTRL_ENABLE))
        return PLL_NOT_ENABLED;
    pll->polls = 0;

    /* A loss of lock stays set until the caller clears it */
    uint32_t status = read_status(pll);
    if (status & PLL_STATUS_LOL)
        return PLL_LOSS_OF_LOCK;
    if (status & cal_error_bit(index))
        return PLL_UNREACHABLE;

    uint32_t ctrl = (pll->ctrl & ~PLL_CTRL_FACTOR_MASK) | (uint32_t)index << PLL_CTRL_FACTOR_SHIFT;
    int result = write_ctrl(pll, ctrl);
    if (result != PLL_OK)
        return result;
    return wait_lock(pll, index);
}

int pll_check(struct pll *pll)
{
    return read_status(pll) & PLL_STATUS_LOL ? PLL_LOSS_OF_LOCK : PLL_OK;
}

void pll_clear_lol(struct pll *pll)
{
    pll->bus.write32(pll->bus.context, PLL_STATUS, PLL_STATUS_LOL);
}

void pll_disable(struct pll *pll)
{
    pll->bus.write32(pll->bus.context, PLL_CTRL, 0);
    pll->ctrl = 0;
    pll->factor = 0;
}

const char *pll_result_name(int result)
{
    switch (result) {
    case PLL_OK:
        return "ok";
    case PLL_INVALID_FACTOR:
        return "invalid factor";
    case PLL_UNREACHABLE:
        return "factor out of the bands' reach";
    case PLL_CAL_TIMEOUT:
        return "calibration time-out";
    case PLL_LOCK_TIMEOUT:
        return "lock time-out";
    case PLL_LOSS_OF_LOCK:
        return "loss of lock";
    case PLL_READBACK:
        return "register read back wrong";
    case PLL_NOT_ENABLED:
        return "loop not enabled";
    case PLL_INVALID_ARGUMENT:
        return "invalid argument";
    default:
        return "unknown result";
    }
}

/* Attack/decay policy */
void pll_policy_init(struct pll_policy *policy, unsigned n)
{
    uint32_t khz = pll_factor_khz(n);

    policy->target_khz = khz ? khz : PLL_TARGET_MIN_KHZ;
    policy->factor = khz ? n : pll_nearest_factor(policy->target_khz);
    policy->occupancy = 0;
    policy->started = 0;
}

unsigned pll_nearest_factor(uint32_t target_khz)
{
    for (unsigned index = 0; index + 1 < PLL_FACTOR_COUNT; index++) {
        uint32_t midpoint = (factors[index] + factors[index + 1]) * (PLL_REF_KHZ / 2u);
        if (target_khz < midpoint)
            return factors[index];
    }
    return factors[PLL_FACTOR_COUNT - 1];
}

unsigned pll_policy_step(struct pll_policy *policy, uint32_t occupancy)
{
    uint32_t change = 0;
    uint64_t target = policy->target_khz;

    if (occupancy > PLL_OCCUPANCY_FULL)
        occupancy = PLL_OCCUPANCY_FULL;
    if (policy->started)
        change = occupancy > policy->occupancy ? occupancy - policy->occupancy
                                               : policy->occupancy - occupancy;
    policy->occupancy = occupancy;
    policy->started = 1;

    if (change > ATTACK_CHANGE)
        target = target * ATTACK_NUM / ATTACK_DEN;
    else
        target = target * DECAY_NUM / DECAY_DEN;
    if (target < PLL_TARGET_MIN_KHZ)
        target = PLL_TARGET_MIN_KHZ;
    if (target > PLL_TARGET_MAX_KHZ)
        target = PLL_TARGET_MAX_KHZ;
    policy->target_khz = (uint32_t)target;

    unsigned nearest = pll_nearest_factor(policy->target_khz);
    if (nearest == policy->factor)
        return 0;
    policy->factor = nearest;
    return nearest;
}

/* A request that fails leaves the policy at the old factor, so the next tick asks again */
int pll_tick(struct pll *pll, struct pll_policy *policy, uint32_t occupancy, unsigned *requested)
{
    unsigned previous = policy->factor;
    unsigned n = pll_policy_step(policy, occupancy);

    if (requested != NULL)
        *requested = n;
    if (n == 0)
        return PLL_OK;

    int result = pll_select_factor(pll, n);
    if (result != PLL_OK)
        policy->factor = previous;
    return result;
}
