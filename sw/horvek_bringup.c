/* Horvek DLL bring-up */
#include <stddef.h>

#include "horvek.h"

int horvek_bringup(int band, uint32_t poll_limit, uint32_t *polls)
{
    uint32_t ctrl = HORVEK_CTRL_AUTO_RELOCK | HORVEK_CTRL_TRACK_ENABLE;
    uint32_t status = 0;
    uint32_t count = 0;

    if (polls != NULL)
        *polls = 0;
    if (band < HORVEK_BAND_SEARCH || band > HORVEK_BAND_MAX)
        return HORVEK_ERR_ARGUMENT;

    /* restart */
    if (band != HORVEK_BAND_SEARCH)
        ctrl |= HORVEK_CTRL_FORCE_BAND | HORVEK_CTRL_BAND(band);
    horvek_reg_write(HORVEK_CTRL, ctrl | HORVEK_CTRL_SOFT_RESET);

    /* poll for lock or a failed search */
    while (count < poll_limit) {
        horvek_wait_cycles(HORVEK_POLL_INTERVAL);
        status = horvek_reg_read(HORVEK_STATUS);
        count++;
        if (status & (HORVEK_STATUS_LOCKED | HORVEK_STATUS_SEARCH_FAIL))
            break;
    }
    if (polls != NULL)
        *polls = count;

    if (status & HORVEK_STATUS_SEARCH_FAIL)
        return HORVEK_ERR_SEARCH_FAIL;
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
