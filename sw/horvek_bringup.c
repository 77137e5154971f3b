/* Horvek DLL bring-up */
#include <stddef.h>

#include "horvek.h"

/* the sequence's counts in clk_logic cycles, as the register map gives them */
#define INIT_CYCLES      8u
#define SEARCH_CYCLES    60u   /* SAR and its edge check */
#define CLOSE_CYCLES     9u    /* CLOSE and ARM */
#define WAIT_CYCLES      512u  /* wait for lock after the settle count */
#define RETRY_CYCLES     768u
#define STEPS            4u    /* band steps before lock; the next request fails the search */
#define RESTARTS         4u    /* restarts without a held lock; the last stops in FAIL */

/* Five attempts, each a search and up to four band steps with their closes, and one retry wait */
uint32_t horvek_bound_cycles(uint32_t settle)
{
    uint32_t attempt;

    settle &= HORVEK_SETTLE_MASK;
    attempt = INIT_CYCLES + SEARCH_CYCLES + (STEPS + 1u) * (CLOSE_CYCLES + settle + WAIT_CYCLES);
    return (RESTARTS + 1u) * attempt + RETRY_CYCLES;
}

uint32_t horvek_poll_limit(uint32_t settle)
{
    uint32_t cycles = horvek_bound_cycles(settle);

    cycles += cycles / 8u;
    return (cycles + HORVEK_POLL_INTERVAL - 1u) / HORVEK_POLL_INTERVAL;
}

int horvek_bringup(int band, uint32_t poll_limit, uint32_t *polls)
{
    uint32_t ctrl = HORVEK_CTRL_AUTO_RELOCK | HORVEK_CTRL_TRACK_ENABLE;
    uint32_t done = HORVEK_STATUS_LOCKED | HORVEK_STATUS_SEARCH_FAIL | HORVEK_STATUS_RELOCK_FAIL;
    uint32_t status = 0;
    uint32_t count = 0;

    if (polls != NULL)
        *polls = 0;
    if (band < HORVEK_BAND_SEARCH || band > HORVEK_BAND_MAX)
        return HORVEK_ERR_ARGUMENT;

    /* A longer settle count lengthens every close, so the limit follows SETTLE as it is now. */
    if (poll_limit == HORVEK_POLL_FROM_SETTLE)
        poll_limit = horvek_poll_limit(horvek_reg_read(HORVEK_SETTLE));

    /* restart */
    if (band != HORVEK_BAND_SEARCH)
        ctrl |= HORVEK_CTRL_FORCE_BAND | HORVEK_CTRL_BAND(band);
    horvek_reg_write(HORVEK_CTRL, ctrl | HORVEK_CTRL_SOFT_RESET);

    /* poll for lock or a failure, waiting HORVEK_POLL_INTERVAL cycles before each read */
    while (count < poll_limit) {
        horvek_wait_cycles(HORVEK_POLL_INTERVAL);
        status = horvek_reg_read(HORVEK_STATUS);
        count++;
        if (status & done)
            break;
    }
    if (polls != NULL)
        *polls = count;

    if (status & HORVEK_STATUS_SEARCH_FAIL)
        return HORVEK_ERR_SEARCH_FAIL;
    if (status & HORVEK_STATUS_RELOCK_FAIL)
        return HORVEK_ERR_RELOCK_FAIL;
    if (!(status & HORVEK_STATUS_LOCKED))
        return HORVEK_ERR_TIMEOUT;

    /* lock must hold */
    horvek_reg_write(HORVEK_STATUS, HORVEK_STATUS_LOST_LOCK);
    horvek_wait_cycles(HORVEK_HOLD_CYCLES);
    status = horvek_reg_read(HORVEK_STATUS);
    if ((status & HORVEK_STATUS_LOST_LOCK) || !(status & HORVEK_STATUS_LOCKED))
        return HORVEK_ERR_LOST_LOCK;

    return (int)(horvek_reg_read(HORVEK_BAND) & HORVEK_BAND_MASK);
}
