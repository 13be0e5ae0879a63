/* Register map of the PLL's logic (8-bit registers, 4-bit addresses) */
#ifndef NSK_REGS_H
#define NSK_REGS_H

#define NSK_ADDR_CTRL 0x0u
#define NSK_ADDR_BAND 0x1u
#define NSK_ADDR_TRIM 0x2u
#define NSK_ADDR_STATUS 0x3u
#define NSK_ADDR_REFCOUNT_LOW 0x4u  /* reading it latches the high byte */
#define NSK_ADDR_REFCOUNT_HIGH 0x5u
#define NSK_ADDR_SEARCH_COUNT 0x6u
#define NSK_ADDR_RESTARTS 0x7u
#define NSK_ADDR_EVENTS 0x8u
#define NSK_ADDR_ROT_CTRL 0x9u
#define NSK_ADDR_ROT_CODE 0xAu  /* reads the rotator's code; writes the manual walk's target */
#define NSK_ADDR_ID 0xFu

#define NSK_ID_VALUE 0x4Eu

/* CTRL */
#define NSK_CTRL_ENABLE 0x01u
#define NSK_CTRL_AUTO_RELOCK 0x02u
#define NSK_CTRL_MANUAL_BAND 0x04u
#define NSK_CTRL_MANUAL_TRIM 0x08u
#define NSK_CTRL_RANGE_SHIFT 4u
#define NSK_CTRL_RANGE_MASK 0x30u
#define NSK_CTRL_RESET 0x10u /* disabled, reference range 1 */

/* STATUS */
#define NSK_STATUS_LOCKED 0x01u
#define NSK_STATUS_LOST_LOCK 0x02u /* sticky, write 1 to clear */
#define NSK_STATUS_SEARCH_DONE 0x04u
#define NSK_STATUS_SEARCH_FAILED 0x08u /* the search saturated at an end band with no lock */
#define NSK_STATUS_REF_ABSENT 0x10u
#define NSK_STATUS_LOCK_TIMEOUT 0x20u
#define NSK_STATUS_FDIV_ABSENT 0x40u
#define NSK_STATUS_BUSY 0x80u

/* EVENTS */
#define NSK_EVENTS_REF_GAP 0x01u /* sticky, write 1 to clear */

/* ROT_CTRL */
#define NSK_ROT_CTRL_MANUAL 0x01u /* the rotator walks to ROT_CODE's target, one step an fdiv cycle; rot_step ignored */

/* The rotator's codes: 0 to 159, each 1.5625 ps, 160 to one output period */
#define NSK_ROT_CODES 160u

/* Reference monitor: reference cycles counted over this many reg_clk cycles */
#define NSK_MONITOR_CYCLES 1024u

#endif
