/* Known-answer tests of the driver against the scripted register file */
#include <stdio.h>
#include <string.h>

#include "fake_pll.h"
#include "pll_driver.h"

static int checks_failed;

#define CHECK(condition)                                                          \
    do {                                                                          \
        if (!(condition)) {                                                       \
            printf("  %s:%d: %s\n", __FILE__, __LINE__, #condition);              \
            checks_failed++;                                                      \
        }                                                                         \
    } while (0)

#define CHECK_EQUAL(actual, expected)                                             \
    do {                                                                          \
        long long actual_value = (long long)(actual);                             \
        long long expected_value = (long long)(expected);                         \
        if (actual_value != expected_value) {                                     \
            printf("  %s:%d: %s is %lld, expected %lld\n", __FILE__, __LINE__,    \
                   #actual, actual_value, expected_value);                        \
            checks_failed++;                                                      \
        }                                                                         \
    } while (0)

static struct fake_pll fake;
static struct pll pll;

static void setup(void)
{
    struct pll_bus bus;

    fake_reset(&fake);
    bus = fake_bus(&fake);
    pll_init(&pll, &bus, NULL);
}

static unsigned ctrl_factor(void)
{
    return (fake.ctrl & PLL_CTRL_FACTOR_MASK) >> PLL_CTRL_FACTOR_SHIFT;
}

/* Policy */
static void test_rise(void)
{
    struct pll_policy policy;

    pll_policy_init(&policy, 8);
    CHECK_EQUAL(policy.target_khz, 2000000);
    CHECK_EQUAL(pll_policy_step(&policy, 0), 0);
    CHECK_EQUAL(policy.target_khz, 2000000);

    /* 2.14 GHz lies above the midpoint of 2.125 */
    CHECK_EQUAL(pll_policy_step(&policy, 171), 9);
    CHECK_EQUAL(policy.target_khz, 2140000);
    CHECK_EQUAL(policy.factor, 9);
    CHECK_EQUAL(pll_policy_step(&policy, 342), 0);
    CHECK_EQUAL(policy.target_khz, 2289800);
}

static void test_attack_threshold(void)
{
    struct pll_policy policy;

    /* Exactly 1.7 points decays, a fall counts like a rise */
    pll_policy_init(&policy, 12);
    pll_policy_step(&policy, 5000);
    policy.target_khz = 3000000;
    pll_policy_step(&policy, 5170);
    CHECK_EQUAL(policy.target_khz, 2994900);
    policy.target_khz = 3000000;
    pll_policy_step(&policy, 5341);
    CHECK_EQUAL(policy.target_khz, 3210000);
    policy.target_khz = 3000000;
    pll_policy_step(&policy, 5170);
    CHECK_EQUAL(policy.target_khz, 3210000);
    policy.target_khz = 3000000;
    pll_policy_step(&policy, 5001);
    CHECK_EQUAL(policy.target_khz, 2994900);

    /* The first tick has no change to measure */
    pll_policy_init(&policy, 12);
    pll_policy_step(&policy, 9000);
    CHECK_EQUAL(policy.target_khz, 2994900);
}

static void test_decay(void)
{
    struct pll_policy policy;

    pll_policy_init(&policy, 12);
    CHECK_EQUAL(pll_policy_step(&policy, 4000), 0);
    CHECK_EQUAL(policy.target_khz, 2994900);
    CHECK_EQUAL(pll_policy_step(&policy, 4100), 0);
    CHECK_EQUAL(policy.target_khz, 2989808);
}

static void test_clamps(void)
{
    struct pll_policy policy;

    pll_policy_init(&policy, 16);
    pll_policy_step(&policy, 0);
    policy.target_khz = 3900000;
    CHECK_EQUAL(pll_policy_step(&policy, 2000), 0);
    CHECK_EQUAL(policy.target_khz, 4000000);
    CHECK_EQUAL(pll_policy_step(&policy, 2000), 0);
    CHECK_EQUAL(policy.target_khz, 3993200);

    pll_policy_init(&policy, 8);
    CHECK_EQUAL(pll_policy_step(&policy, 0), 0);
    CHECK_EQUAL(policy.target_khz, 2000000);
    policy.target_khz = 2001000;
    CHECK_EQUAL(pll_policy_step(&policy, 0), 0);
    CHECK_EQUAL(policy.target_khz, 2000000);

    /* Occupancy beyond the depth counts as a full queue */
    pll_policy_init(&policy, 12);
    pll_policy_step(&policy, 9900);
    policy.target_khz = 3000000;
    pll_policy_step(&policy, 60000);
    CHECK_EQUAL(policy.target_khz, 2994900);
    CHECK_EQUAL(policy.occupancy, PLL_OCCUPANCY_FULL);
}

static void test_nearest_at_factors(void)
{
    static const unsigned factors[] = {8, 9, 10, 12, 14, 16};

    for (unsigned index = 0; index < 6; index++) {
        CHECK_EQUAL(pll_nearest_factor(factors[index] * 250000u), factors[index]);
        CHECK_EQUAL(pll_factor_of_index(index), factors[index]);
        CHECK_EQUAL(pll_factor_index(factors[index]), index);
    }
    CHECK_EQUAL(pll_nearest_factor(0), 8);
    CHECK_EQUAL(pll_nearest_factor(5000000), 16);
}

static void test_nearest_between_factors(void)
{
    static const unsigned lower[] = {8, 9, 10, 12, 14};
    static const unsigned upper[] = {9, 10, 12, 14, 16};
    static const uint32_t midpoints[] = {2125000, 2375000, 2750000, 3250000, 3750000};

    for (unsigned index = 0; index < 5; index++) {
        CHECK_EQUAL(pll_nearest_factor(midpoints[index] - 1), lower[index]);
        CHECK_EQUAL(pll_nearest_factor(midpoints[index]), upper[index]);
        CHECK_EQUAL(pll_nearest_factor(midpoints[index] + 1), upper[index]);
    }
}

static void test_no_request_when_unchanged(void)
{
    struct pll_policy policy;

    pll_policy_init(&policy, 14);
    for (int tick = 0; tick < 20; tick++)
        CHECK_EQUAL(pll_policy_step(&policy, 3000), 0);
    CHECK_EQUAL(policy.target_khz, 3382895);
    CHECK_EQUAL(policy.factor, 14);

    /* From 4.0 GHz the 38th idle tick crosses 3.75 GHz */
    pll_policy_init(&policy, 16);
    for (int tick = 1; tick < 38; tick++)
        CHECK_EQUAL(pll_policy_step(&policy, 100), 0);
    CHECK_EQUAL(pll_policy_step(&policy, 100), 14);
    CHECK_EQUAL(policy.target_khz, 3749548);
    CHECK_EQUAL(pll_policy_step(&policy, 100), 0);
}

/* Bring-up */
static void test_bring_up(void)
{
    setup();
    CHECK_EQUAL(pll_bring_up(&pll, 16), PLL_OK);
    CHECK_EQUAL(pll.factor, 16);
    CHECK_EQUAL(fake.ctrl, PLL_CTRL_ENABLE | 5u << PLL_CTRL_FACTOR_SHIFT);

    /* Done within one poll of calibration and of lock */
    CHECK(fake.now >= 36000 + 1500);
    CHECK(fake.now <= 36000 + 1500 + 2 * 64 + 8);
    CHECK_EQUAL(fake.waited, 64 * pll.polls);

    setup();
    CHECK_EQUAL(pll_bring_up(&pll, 8), PLL_OK);
    CHECK_EQUAL(ctrl_factor(), 0);
}

static void test_invalid_factor(void)
{
    static const unsigned wrong[] = {0, 7, 11, 15, 17, 32};

    setup();
    for (unsigned k = 0; k < sizeof(wrong) / sizeof(wrong[0]); k++) {
        CHECK_EQUAL(pll_bring_up(&pll, wrong[k]), PLL_INVALID_FACTOR);
        CHECK_EQUAL(pll_factor_index(wrong[k]), -1);
    }
    CHECK_EQUAL(fake.writes, 0);
    CHECK_EQUAL(pll_bring_up(&pll, 12), PLL_OK);
    CHECK_EQUAL(pll_select_factor(&pll, 11), PLL_INVALID_FACTOR);
    CHECK_EQUAL(pll.factor, 12);
}

static void test_unreachable_factor(void)
{
    setup();
    fake.cal_errors = 1u << 5;
    CHECK_EQUAL(pll_bring_up(&pll, 16), PLL_UNREACHABLE);
    CHECK_EQUAL(pll.factor, 0);

    /* The other factors come up while N = 16 fails */
    setup();
    fake.cal_errors = 1u << 5;
    CHECK_EQUAL(pll_bring_up(&pll, 14), PLL_OK);
    uint32_t writes = fake.ctrl_writes;
    CHECK_EQUAL(pll_select_factor(&pll, 16), PLL_UNREACHABLE);
    CHECK_EQUAL(fake.ctrl_writes, writes);
    CHECK_EQUAL(ctrl_factor(), 4);

    /* The summary bit alone names no factor */
    setup();
    fake.cal_errors = 1u << 0;
    CHECK_EQUAL(pll_bring_up(&pll, 16), PLL_OK);
    CHECK(pll.status & PLL_STATUS_CAL_ERROR);
}

static void test_cal_timeout(void)
{
    struct pll_limits limits = {64, 10, 20};
    struct pll_bus bus;

    fake_reset(&fake);
    bus = fake_bus(&fake);
    CHECK_EQUAL(pll_init(&pll, &bus, &limits), PLL_OK);
    fake.cal_cycles = 600;
    fake.lock_cycles = 100;
    CHECK_EQUAL(pll_bring_up(&pll, 10), PLL_OK);

    fake_reset(&fake);
    pll_init(&pll, &bus, &limits);
    fake.cal_cycles = 700;
    CHECK_EQUAL(pll_bring_up(&pll, 10), PLL_CAL_TIMEOUT);
    CHECK_EQUAL(pll.polls, 10);
    CHECK_EQUAL(fake.waited, 640);

    fake_reset(&fake);
    pll_init(&pll, &bus, &limits);
    fake.cal_cycles = FAKE_NEVER;
    CHECK_EQUAL(pll_bring_up(&pll, 10), PLL_CAL_TIMEOUT);
    CHECK_EQUAL(fake.reads, 1 + 10);
}

static void test_lock_timeout(void)
{
    struct pll_limits limits = {64, 10, 20};
    struct pll_bus bus;

    fake_reset(&fake);
    bus = fake_bus(&fake);
    pll_init(&pll, &bus, &limits);
    fake.cal_cycles = 300;
    fake.lock_cycles = FAKE_NEVER;
    CHECK_EQUAL(pll_bring_up(&pll, 9), PLL_LOCK_TIMEOUT);
    CHECK_EQUAL(pll.polls, 5 + 20);
    CHECK_EQUAL(pll.factor, 0);

    /* 20 polls of 64 cycles reach a lock 1200 cycles out, not one 1400 out */
    fake_reset(&fake);
    pll_init(&pll, &bus, &limits);
    fake.cal_cycles = 300;
    fake.lock_cycles = 1200;
    CHECK_EQUAL(pll_bring_up(&pll, 9), PLL_OK);

    fake_reset(&fake);
    pll_init(&pll, &bus, &limits);
    fake.cal_cycles = 300;
    fake.lock_cycles = 1400;
    CHECK_EQUAL(pll_bring_up(&pll, 9), PLL_LOCK_TIMEOUT);
}

static void test_loss_of_lock(void)
{
    setup();
    fake.lol_at = 36000 + 500;
    CHECK_EQUAL(pll_bring_up(&pll, 12), PLL_LOSS_OF_LOCK);

    /* LOL in service blocks a change until it is cleared */
    setup();
    CHECK_EQUAL(pll_bring_up(&pll, 12), PLL_OK);
    CHECK_EQUAL(pll_check(&pll), PLL_OK);
    fake.lol_at = fake.now;
    CHECK_EQUAL(pll_check(&pll), PLL_LOSS_OF_LOCK);
    uint32_t writes = fake.ctrl_writes;
    CHECK_EQUAL(pll_select_factor(&pll, 14), PLL_LOSS_OF_LOCK);
    CHECK_EQUAL(fake.ctrl_writes, writes);
    pll_clear_lol(&pll);
    CHECK_EQUAL(pll_check(&pll), PLL_OK);
    CHECK_EQUAL(pll_select_factor(&pll, 14), PLL_OK);

    /* LOL during a change */
    fake.lol_at = fake.now + 300;
    CHECK_EQUAL(pll_select_factor(&pll, 8), PLL_LOSS_OF_LOCK);
}

static void test_readback(void)
{
    /* Index 5 of N = 16 sets CTRL bits 1 and 3, index 1 of N = 9 bit 1 alone */
    setup();
    fake.ctrl_stuck_low = 1u << 3;
    CHECK_EQUAL(pll_bring_up(&pll, 16), PLL_READBACK);
    CHECK_EQUAL(fake.reads, 1);

    setup();
    fake.ctrl_stuck_low = 1u << 3;
    CHECK_EQUAL(pll_bring_up(&pll, 9), PLL_OK);
    CHECK_EQUAL(pll_select_factor(&pll, 16), PLL_READBACK);

    setup();
    fake.ctrl_stuck_low = PLL_CTRL_ENABLE;
    CHECK_EQUAL(pll_bring_up(&pll, 8), PLL_READBACK);
}

static void test_select_factor(void)
{
    setup();
    CHECK_EQUAL(pll_select_factor(&pll, 8), PLL_NOT_ENABLED);
    CHECK_EQUAL(fake.writes, 0);

    /* Lock at the old factor is still shown for a while after the write */
    fake.stale_cycles = 200;
    CHECK_EQUAL(pll_bring_up(&pll, 8), PLL_OK);
    CHECK_EQUAL(pll_select_factor(&pll, 16), PLL_OK);
    CHECK_EQUAL(pll.factor, 16);
    CHECK_EQUAL(ctrl_factor(), 5);
    CHECK(fake.now >= fake.changed_at + fake.lock_cycles);
    CHECK(fake.now <= fake.changed_at + fake.lock_cycles + 64 + 4);

    /* The same factor again is already locked */
    uint32_t start = fake.now;
    CHECK_EQUAL(pll_select_factor(&pll, 16), PLL_OK);
    CHECK(fake.now - start <= 64 + 4);
    CHECK_EQUAL(pll.factor, 16);

    pll_disable(&pll);
    CHECK_EQUAL(fake.ctrl, 0);
    CHECK_EQUAL(pll_select_factor(&pll, 9), PLL_NOT_ENABLED);
}

static void test_tick(void)
{
    struct pll_policy policy;
    unsigned requested = 99;

    setup();
    CHECK_EQUAL(pll_bring_up(&pll, 8), PLL_OK);
    pll_policy_init(&policy, 8);
    uint32_t reads = fake.reads;
    uint32_t writes = fake.writes;
    CHECK_EQUAL(pll_tick(&pll, &policy, 1000, &requested), PLL_OK);
    CHECK_EQUAL(requested, 0);
    CHECK_EQUAL(fake.reads, reads);
    CHECK_EQUAL(fake.writes, writes);

    CHECK_EQUAL(pll_tick(&pll, &policy, 1171, &requested), PLL_OK);
    CHECK_EQUAL(requested, 9);
    CHECK_EQUAL(ctrl_factor(), 1);
    CHECK_EQUAL(pll.factor, 9);

    /* A failed request is made again on the next tick */
    fake.cal_errors = 1u << 2;
    CHECK_EQUAL(pll_tick(&pll, &policy, 1000, &requested), PLL_OK);
    CHECK_EQUAL(pll_tick(&pll, &policy, 1171, &requested), PLL_UNREACHABLE);
    CHECK_EQUAL(requested, 10);
    CHECK_EQUAL(policy.factor, 9);
    fake.cal_errors = 0;
    CHECK_EQUAL(pll_tick(&pll, &policy, 1171, &requested), PLL_OK);
    CHECK_EQUAL(requested, 10);
    CHECK_EQUAL(pll.factor, 10);
}

static void test_init(void)
{
    struct pll_limits limits = {3, 10, 10};
    struct pll_bus bus;

    fake_reset(&fake);
    bus = fake_bus(&fake);
    CHECK_EQUAL(pll_init(&pll, &bus, &limits), PLL_INVALID_ARGUMENT);
    limits.poll_cycles = 4;
    CHECK_EQUAL(pll_init(&pll, &bus, &limits), PLL_OK);
    limits.lock_polls = 0;
    CHECK_EQUAL(pll_init(&pll, &bus, &limits), PLL_INVALID_ARGUMENT);
    bus.wait_cycles = NULL;
    CHECK_EQUAL(pll_init(&pll, &bus, NULL), PLL_INVALID_ARGUMENT);
    CHECK_EQUAL(pll_init(NULL, &bus, NULL), PLL_INVALID_ARGUMENT);
}

static void test_result_names(void)
{
    for (int first = PLL_OK; first <= PLL_INVALID_ARGUMENT; first++) {
        CHECK(strcmp(pll_result_name(first), pll_result_name(-1)) != 0);
        for (int second = first + 1; second <= PLL_INVALID_ARGUMENT; second++)
            CHECK(strcmp(pll_result_name(first), pll_result_name(second)) != 0);
    }
    CHECK(strcmp(pll_result_name(PLL_UNREACHABLE), "factor out of the bands' reach") == 0);
    CHECK(strcmp(pll_result_name(99), "unknown result") == 0);
}

int main(void)
{
    static const struct {
        const char *name;
        void (*run)(void);
    } tests[] = {
        {"rise", test_rise},
        {"attack threshold", test_attack_threshold},
        {"decay", test_decay},
        {"clamps", test_clamps},
        {"nearest at factors", test_nearest_at_factors},
        {"nearest between factors", test_nearest_between_factors},
        {"no request when unchanged", test_no_request_when_unchanged},
        {"bring-up", test_bring_up},
        {"invalid factor", test_invalid_factor},
        {"unreachable factor", test_unreachable_factor},
        {"calibration time-out", test_cal_timeout},
        {"lock time-out", test_lock_timeout},
        {"loss of lock", test_loss_of_lock},
        {"read-back", test_readback},
        {"factor selection", test_select_factor},
        {"tick", test_tick},
        {"init", test_init},
        {"result names", test_result_names},
    };
    int passed = 0;
    int failed = 0;

    for (unsigned k = 0; k < sizeof(tests) / sizeof(tests[0]); k++) {
        int before = checks_failed;
        tests[k].run();
        if (checks_failed == before) {
            passed++;
        } else {
            failed++;
            printf("FAIL %s\n", tests[k].name);
        }
    }
    printf("%d passed, %d failed\n", passed, failed);
    return failed ? 1 : 0;
}
