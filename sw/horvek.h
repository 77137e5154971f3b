/* Horvek DLL: register map and bring-up */
#ifndef HORVEK_H
#define HORVEK_H

#include <stdint.h>

#ifdef __cplusplus
extern "C" {
#endif

/* register offsets */
#define HORVEK_CTRL     0x00u
#define HORVEK_STATUS   0x04u
#define HORVEK_BAND     0x08u
#define HORVEK_SETTLE   0x0Cu
#define HORVEK_SAMPLES  0x10u
#define HORVEK_ID       0x14u

/* CTRL */
#define HORVEK_CTRL_SOFT_RESET    (1u << 0)
#define HORVEK_CTRL_AUTO_RELOCK   (1u << 1)
#define HORVEK_CTRL_FORCE_BAND    (1u << 2)
#define HORVEK_CTRL_TRACK_ENABLE  (1u << 3)
#define HORVEK_CTRL_BAND_SHIFT    4
#define HORVEK_CTRL_BAND_MASK     (0xFu << HORVEK_CTRL_BAND_SHIFT)
#define HORVEK_CTRL_BAND(band)    (((uint32_t)(band) & 0xFu) << HORVEK_CTRL_BAND_SHIFT)

/* STATUS; bits 3 to 5 are write 1 to clear */
#define HORVEK_STATUS_LOCKED           (1u << 0)
#define HORVEK_STATUS_SEARCH_DONE      (1u << 1)
#define HORVEK_STATUS_SEARCH_FAIL      (1u << 2)
#define HORVEK_STATUS_LOST_LOCK        (1u << 3)
#define HORVEK_STATUS_HARMONIC_SEEN    (1u << 4)
#define HORVEK_STATUS_RANGE_STEP_SEEN  (1u << 5)
#define HORVEK_STATUS_RELOCK_FAIL      (1u << 6)

/* SETTLE */
#define HORVEK_SETTLE_MASK  0xFFFFu

/* BAND */
#define HORVEK_BAND_MASK  0xFu
#define HORVEK_BAND_MAX   15

/* ID */
#define HORVEK_ID_VALUE   0x48564B01u

/* bring-up */
#define HORVEK_BAND_SEARCH       (-1)
#define HORVEK_POLL_INTERVAL     8u           /* clk_logic cycles waited before each STATUS read */
#define HORVEK_POLL_FROM_SETTLE  0xFFFFFFFFu  /* poll_limit: horvek_poll_limit() of SETTLE as read */
#define HORVEK_HOLD_CYCLES       64u          /* lock must hold this long after it is first seen */

/* bring-up failures */
#define HORVEK_ERR_SEARCH_FAIL  (-1)
#define HORVEK_ERR_LOST_LOCK    (-2)
#define HORVEK_ERR_TIMEOUT      (-3)
#define HORVEK_ERR_ARGUMENT     (-4)
#define HORVEK_ERR_RELOCK_FAIL  (-5)

/* Provided by the platform. Offsets are in bytes from the block's base, and a wait counts
   clk_logic cycles (the reference divided by 4). */
uint32_t horvek_reg_read(uint32_t offset);
void horvek_reg_write(uint32_t offset, uint32_t value);
void horvek_wait_cycles(uint32_t cycles);

/* Restarts the loop, with the band search or on a forced band (0 to 15), and waits for lock.
   Returns the band in use, or one of the HORVEK_ERR codes. polls (may be NULL) receives the
   number of STATUS polls made, never more than poll_limit. */
int horvek_bringup(int band, uint32_t poll_limit, uint32_t *polls);

/* clk_logic cycles from a soft reset to search_fail or relock_fail when lock never comes, for
   this settle count */
uint32_t horvek_bound_cycles(uint32_t settle);

/* Polls that cover horvek_bound_cycles() and an eighth more. A poll is counted as its wait of
   HORVEK_POLL_INTERVAL cycles alone, so the limit holds on a bus of any speed. */
uint32_t horvek_poll_limit(uint32_t settle);

#ifdef __cplusplus
}
#endif

#endif
