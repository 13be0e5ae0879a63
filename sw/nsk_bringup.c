/* Bring-up of the PLL through its register port */
#include "nsk_bringup.h"

#include <stddef.h>

#include "nsk_regs.h"

/* reg_clk range of the logic's watchdogs and reference monitor (design review R5) */
#define REG_CLK_MIN_KHZ 10000ul
#define REG_CLK_MAX_KHZ 200000ul

/* Reference limits and their refused neighbours, in kHz */
#define REF_REFUSED_LOW_KHZ 212000ul  /* refused; 212500 is accepted */
#define REF_REFUSED_HIGH_KHZ 288000ul /* refused; 287500 is accepted */

/* CTRL.ref_range boundaries (the trim table's rows) */
#define RANGE_0_BELOW_KHZ 237500ul
#define RANGE_1_UP_TO_KHZ 262500ul
#define RANGE_AT_RESET 1u

/* Worst start-up of the sequencer in reference cycles: bias wait, search, two lock waits with a band step */
#define LOCK_BUDGET_REF_CYCLES 4096ul
#define SLOWEST_REF_KHZ 212500ul

/*
 * The limits from the count
 *
 * The monitor counts reference edges over 1024 reg_clk cycles. A reference f and a reg_clk g give the exact
 * count c(f) = 1024 f / g, and a window reads an integer N with |N - c(f)| <= 1, wherever its ends fall
 * between two reference edges. From 212.0 to 212.5 MHz c grows by 1024 * 0.5 / g = 512 / g[MHz], which is
 * 2.56 at g = 200 MHz and more at any slower reg_clk; the same holds from 287.5 to 288.0 MHz.
 *
 * Low limit: accept N >= L = floor(c(212.0)) + 2.
 *   212.0 MHz reads N <= c(212.0) + 1 < floor(c(212.0)) + 2 = L: refused (and any slower reference).
 *   212.5 MHz reads N >= c(212.5) - 1 >= c(212.0) + 1.56 > floor(c(212.0)) + 1, so the integer N >= L.
 * High limit: accept N <= H = ceil(c(288.0)) - 2.
 *   288.0 MHz reads N >= c(288.0) - 1 > ceil(c(288.0)) - 2 = H: refused (and any faster reference).
 *   287.5 MHz reads N <= c(287.5) + 1 <= c(288.0) - 1.56 < ceil(c(288.0)) - 1, so the integer N <= H.
 * At g = 200 MHz: c(212.0) = 1085.44, L = 1087, c(212.5) = 1088; c(287.5) = 1472, c(288.0) = 1474.56,
 * H = 1473. At g = 10 MHz: c(212.0) = 21708.8, L = 21710, c(212.5) = 21760; c(287.5) = 29440,
 * c(288.0) = 29491.2, H = 29490. References between 212.0 and 212.5 MHz (or 287.5 and 288.0) may go
 * either way. In kHz, 1024 * 212000 = 217088000 and 1024 * 288000 = 294912000 fit an unsigned long (32 bits
 * at least). The count saturates at 0xFFFF, above H at every g from 10 MHz, so a saturated count is too fast.
 */
unsigned long nsk_count_low(unsigned long reg_clk_khz) {
  return NSK_MONITOR_CYCLES * REF_REFUSED_LOW_KHZ / reg_clk_khz + 2u;
}

unsigned long nsk_count_high(unsigned long reg_clk_khz) {
  return (NSK_MONITOR_CYCLES * REF_REFUSED_HIGH_KHZ + reg_clk_khz - 1u) / reg_clk_khz - 2u;
}

nsk_status nsk_judge_count(unsigned count, unsigned long reg_clk_khz) {
  if (count == 0u) return NSK_REF_ABSENT;
  if (count < nsk_count_low(reg_clk_khz)) return NSK_REF_TOO_SLOW;
  if (count > nsk_count_high(reg_clk_khz)) return NSK_REF_TOO_FAST;
  return NSK_OK;
}

unsigned nsk_range_code(unsigned long ref_khz) {
  if (ref_khz < RANGE_0_BELOW_KHZ) return 0u;
  if (ref_khz <= RANGE_1_UP_TO_KHZ) return 1u;
  return 2u;
}

void nsk_default_config(nsk_config *config, unsigned long reg_clk_khz) {
  config->reg_clk_khz = reg_clk_khz;
  config->auto_relock = 0;
  /* The first window ends 1024 reg_clk cycles after reset, and a dead reference is flagged after 512: three
     windows is ample */
  config->count_timeout = 3ul * NSK_MONITOR_CYCLES;
  /* The sequencer's worst start at the slowest reference, in reg_clk cycles */
  config->lock_timeout = (unsigned long)((unsigned long long)LOCK_BUDGET_REF_CYCLES * reg_clk_khz / SLOWEST_REF_KHZ) + 1u;
  config->poll_cycles = 16u;
}

const char *nsk_status_name(nsk_status status) {
  switch (status) {
    case NSK_OK: return "OK";
    case NSK_NO_DEVICE: return "no device";
    case NSK_REG_CLK_RANGE: return "reg_clk out of range";
    case NSK_REF_ABSENT: return "reference absent";
    case NSK_REF_TOO_SLOW: return "reference too slow";
    case NSK_REF_TOO_FAST: return "reference too fast";
    case NSK_SEARCH_FAILED: return "search failed";
    case NSK_LOCK_TIMEOUT: return "lock time-out";
    case NSK_LOCK_LOST: return "lock lost";
    case NSK_REF_GAP: return "reference gap";
    case NSK_ROT_CODE_RANGE: return "rotator code out of range";
    case NSK_ROT_TIMEOUT: return "rotator time-out";
    case NSK_STATUS_COUNT: break;
  }
  return "unknown status";
}

/* The port, with the reg_clk cycles spent so far: one an access, and each wait */
typedef struct port {
  const nsk_io *io;
  unsigned long cycles;
} port;

static unsigned port_read(port *p, unsigned addr) {
  p->cycles += 1u;
  return p->io->read(p->io->ctx, addr) & 0xFFu;
}

static void port_write(port *p, unsigned addr, unsigned data) {
  p->cycles += 1u;
  p->io->write(p->io->ctx, addr, data & 0xFFu);
}

static void port_wait(port *p, unsigned long cycles) {
  p->cycles += cycles;
  p->io->wait(p->io->ctx, cycles);
}

/* Reading the low byte latches the high byte, so the two reads are one window's count */
static unsigned read_count(port *p) {
  unsigned low = port_read(p, NSK_ADDR_REFCOUNT_LOW);
  unsigned high = port_read(p, NSK_ADDR_REFCOUNT_HIGH);
  return (high << 8) | low;
}

static unsigned ctrl_value(const nsk_config *config, unsigned range) {
  return NSK_CTRL_ENABLE | (config->auto_relock ? NSK_CTRL_AUTO_RELOCK : 0u) | (range << NSK_CTRL_RANGE_SHIFT);
}

/* Read back what the loop uses, and on a failure after the enable leave the loop disabled */
static nsk_status finish(port *p, nsk_result *result, nsk_status status, unsigned ctrl) {
  result->band = port_read(p, NSK_ADDR_BAND) & 0x0Fu;
  result->trim = port_read(p, NSK_ADDR_TRIM) & 0x03u;
  result->search_count = port_read(p, NSK_ADDR_SEARCH_COUNT);
  if (status != NSK_OK) port_write(p, NSK_ADDR_CTRL, ctrl & ~NSK_CTRL_ENABLE);
  result->status = status;
  result->cycles = p->cycles;
  return status;
}

nsk_status nsk_bringup(const nsk_io *io, const nsk_config *config, nsk_result *result) {
  port p;
  unsigned ctrl, range, count, status;
  unsigned long waited, poll;
  unsigned long long estimate_khz;

  result->status = NSK_OK;
  result->first_count = 0u;
  result->ref_count = 0u;
  result->ref_khz = 0u;
  result->ref_range = RANGE_AT_RESET;
  result->range_writes = 0u;
  result->band = 0u;
  result->trim = 0u;
  result->search_count = 0u;
  result->last_status = 0u;
  result->cycles = 0u;
  p.io = io;
  p.cycles = 0u;
  poll = config->poll_cycles != 0u ? config->poll_cycles : 1u;

  if (config->reg_clk_khz < REG_CLK_MIN_KHZ || config->reg_clk_khz > REG_CLK_MAX_KHZ) {
    result->status = NSK_REG_CLK_RANGE;
    return NSK_REG_CLK_RANGE;
  }
  if (port_read(&p, NSK_ADDR_ID) != NSK_ID_VALUE) {
    result->status = NSK_NO_DEVICE;
    result->cycles = p.cycles;
    return NSK_NO_DEVICE;
  }

  /* Enable at once: the bias wait and the search need no range, and the first count comes 1024 reg_clk cycles
     after reset (5.12 us at 200 MHz), later than lock */
  range = RANGE_AT_RESET;
  ctrl = ctrl_value(config, range);
  port_write(&p, NSK_ADDR_CTRL, ctrl);

  /* The first count, while the search runs */
  waited = 0u;
  for (;;) {
    status = port_read(&p, NSK_ADDR_STATUS);
    result->last_status = status;
    if (status & NSK_STATUS_REF_ABSENT) return finish(&p, result, NSK_REF_ABSENT, ctrl);
    count = read_count(&p);
    if (count != 0u) break;
    if (waited >= config->count_timeout) return finish(&p, result, NSK_REF_ABSENT, ctrl);
    port_wait(&p, poll);
    waited += poll;
  }
  result->first_count = count;

  /* A range from the first count. The first window runs from reset release: its count is the reference
     counter as it stood at the 1023rd reg_clk edge after release (the register domain's reset synchroniser,
     then the Gray synchroniser's three flops), 1022 to 1023 reg_clk periods of reference, less the two edges
     of the reference domain's own reset synchroniser: f ~ (N + 2) g / 1022.5. In the model bench at tt
     (`signoff sim signoff/namskewring.toml model --corner tt`, 2026-12-23), reg_clk 200 MHz, it read
     1085, 1276 and 1468 at 212.5, 250 and 287.5 MHz, where a whole window reads 1088, 1280 and 1472. A count
     taken long after reset is a whole window and reads 0.15 % high here; the whole window below settles it. */
  estimate_khz = ((unsigned long long)count + 2u) * config->reg_clk_khz * 2u / 2045u;
  if (nsk_range_code((unsigned long)estimate_khz) != range) {
    range = nsk_range_code((unsigned long)estimate_khz);
    ctrl = ctrl_value(config, range);
    port_write(&p, NSK_ADDR_CTRL, ctrl);
    result->range_writes += 1u;
  }

  /* A whole window: one more window than the count already seen */
  port_wait(&p, NSK_MONITOR_CYCLES + 8u);
  status = port_read(&p, NSK_ADDR_STATUS);
  result->last_status = status;
  if (status & NSK_STATUS_REF_ABSENT) return finish(&p, result, NSK_REF_ABSENT, ctrl);
  count = read_count(&p);
  result->ref_count = count;
  result->ref_khz = (unsigned long)((unsigned long long)count * config->reg_clk_khz / NSK_MONITOR_CYCLES);
  {
    nsk_status judged = nsk_judge_count(count, config->reg_clk_khz);
    if (judged != NSK_OK) return finish(&p, result, judged, ctrl);
  }

  /* The range from the whole window, checked before lock is judged */
  if (nsk_range_code(result->ref_khz) != range) {
    range = nsk_range_code(result->ref_khz);
    ctrl = ctrl_value(config, range);
    port_write(&p, NSK_ADDR_CTRL, ctrl);
    result->range_writes += 1u;
  }
  result->ref_range = range;
  if (port_read(&p, NSK_ADDR_CTRL) != ctrl) return finish(&p, result, NSK_NO_DEVICE, ctrl);

  /* Lock, or the search's own failure */
  waited = 0u;
  for (;;) {
    status = port_read(&p, NSK_ADDR_STATUS);
    result->last_status = status;
    if (status & NSK_STATUS_LOCKED) break;
    if (status & NSK_STATUS_SEARCH_FAILED) return finish(&p, result, NSK_SEARCH_FAILED, ctrl);
    if (status & NSK_STATUS_REF_ABSENT) return finish(&p, result, NSK_REF_ABSENT, ctrl);
    if (waited >= config->lock_timeout) return finish(&p, result, NSK_LOCK_TIMEOUT, ctrl);
    port_wait(&p, poll);
    waited += poll;
  }

  /* Start the checks after bring-up with both sticky flags clear */
  port_write(&p, NSK_ADDR_STATUS, NSK_STATUS_LOST_LOCK);
  port_write(&p, NSK_ADDR_EVENTS, NSK_EVENTS_REF_GAP);
  return finish(&p, result, NSK_OK, ctrl);
}

nsk_status nsk_check(const nsk_io *io) {
  port p;
  unsigned status, events;

  p.io = io;
  p.cycles = 0u;
  status = port_read(&p, NSK_ADDR_STATUS);
  events = port_read(&p, NSK_ADDR_EVENTS);

  /* Clear what was seen, so that the next check reports only what comes after */
  if (status & NSK_STATUS_LOST_LOCK) port_write(&p, NSK_ADDR_STATUS, NSK_STATUS_LOST_LOCK);
  if (events & NSK_EVENTS_REF_GAP) port_write(&p, NSK_ADDR_EVENTS, NSK_EVENTS_REF_GAP);

  if (status & NSK_STATUS_REF_ABSENT) return NSK_REF_ABSENT;
  if (events & NSK_EVENTS_REF_GAP) return NSK_REF_GAP;
  if ((status & NSK_STATUS_LOST_LOCK) || !(status & NSK_STATUS_LOCKED)) return NSK_LOCK_LOST;
  return NSK_OK;
}

/*
 * The rotator's manual walk
 *
 * The walk is at most half a turn, 80 steps, one an fdiv cycle; fdiv is the reference in lock, 212.5 MHz at
 * the slowest, so 80 steps take at most 376.5 ns. ROT_CTRL's write reaches the fdiv domain on the third fdiv
 * edge after it, the rotator acts from the fourth, and the code comes back through three reg_clk edges: 8 more
 * fdiv cycles and 8 reg_clk cycles cover both. The time-out is twice that, so that only a stopped fdiv ends there. At 200 MHz: 2 * (83 + 8) = 182.
 */
#define ROT_WALK_FDIV_CYCLES 88ul
#define ROT_CROSSING_REG_CYCLES 8ul

unsigned long nsk_rot_timeout(unsigned long reg_clk_khz) {
  return 2u * ((ROT_WALK_FDIV_CYCLES * reg_clk_khz + SLOWEST_REF_KHZ - 1u) / SLOWEST_REF_KHZ + ROT_CROSSING_REG_CYCLES);
}

nsk_status nsk_rot_move(const nsk_io *io, const nsk_config *config, unsigned code, unsigned *code_read) {
  port p;
  unsigned long waited, poll, timeout;
  unsigned read;

  if (code_read != NULL) *code_read = 0u;
  if (code >= NSK_ROT_CODES) return NSK_ROT_CODE_RANGE;
  if (config->reg_clk_khz < REG_CLK_MIN_KHZ || config->reg_clk_khz > REG_CLK_MAX_KHZ) return NSK_REG_CLK_RANGE;
  p.io = io;
  p.cycles = 0u;
  poll = config->poll_cycles != 0u ? config->poll_cycles : 1u;
  timeout = nsk_rot_timeout(config->reg_clk_khz);

  /* The target first, then manual mode, so that the walk never heads for an old target */
  port_write(&p, NSK_ADDR_ROT_CODE, code);
  port_write(&p, NSK_ADDR_ROT_CTRL, NSK_ROT_CTRL_MANUAL);
  if ((port_read(&p, NSK_ADDR_ROT_CTRL) & NSK_ROT_CTRL_MANUAL) == 0u) return NSK_NO_DEVICE;

  /* Wait out the crossings, so that a code read is one taken in manual mode: the code may still be moving by
     rot_step until manual mode reaches the fdiv domain, and pass the target on its way */
  port_wait(&p, ROT_CROSSING_REG_CYCLES);
  waited = ROT_CROSSING_REG_CYCLES;
  for (;;) {
    read = port_read(&p, NSK_ADDR_ROT_CODE);
    if (code_read != NULL) *code_read = read;
    if (read == code) return NSK_OK;
    if (waited >= timeout) return NSK_ROT_TIMEOUT;
    port_wait(&p, poll);
    waited += poll;
  }
}

void nsk_rot_release(const nsk_io *io) {
  port p;
  p.io = io;
  p.cycles = 0u;
  port_write(&p, NSK_ADDR_ROT_CTRL, 0u);
}
