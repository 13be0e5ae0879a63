/* Unit tests of the bring-up code against a register device that answers as the RTL would */
#include <stdio.h>
#include <string.h>

#include "nsk_bringup.h"
#include "nsk_regs.h"

static int failures;
static int checks;

#define CHECK(condition, ...)                                        \
  do {                                                               \
    ++checks;                                                        \
    if (!(condition)) {                                              \
      ++failures;                                                    \
      printf("FAIL %s:%d: %s: ", __FILE__, __LINE__, #condition);   \
      printf(__VA_ARGS__);                                           \
      printf("\n");                                                  \
    }                                                                \
  } while (0)

/* Pump trim by reference range and band, as the logic's package has it */
static const unsigned trim_table[3][16] = {
    {2, 2, 2, 2, 2, 2, 1, 3, 3, 3, 3, 3, 3, 3, 3, 3},
    {2, 2, 1, 1, 1, 3, 3, 2, 2, 3, 3, 3, 3, 2, 2, 2},
    {1, 1, 2, 2, 2, 1, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2},
};

#define NEVER (-1L)
#define FIRST_WINDOW_END 1026L /* reg_clk cycles from reset release to the first count */
#define DEAD_CYCLES 513L       /* a dead reference is flagged this long after its last toggle */
#define GAP_HOLD_CYCLES 100L   /* lock stays low this long after a gap, then comes back */
#define MAX_WRITES 16
#define ROT_CROSSING 3L /* reg_clk cycles for ROT_CTRL and ROT_CODE's target to reach the fdiv domain, and for
                           the code to come back */

/*
 * The device. Time is counted in reg_clk cycles from reset release; each access takes one. Reference edges
 * up to cycle t are floor((t f_ref + phase) / f_reg) with phase in [0, f_reg), which gives every count
 * within one of the exact count. The reference monitor's first window ends at cycle 1026 and holds the
 * edges up to cycle 1023 less two (the reference counter's own reset synchroniser); each later window holds
 * the edges of the 1024 cycles before, 1024 cycles later.
 */
typedef struct device {
  /* Scenario */
  unsigned id;
  unsigned long reg_khz;
  unsigned long ref_khz;  /* 0: no reference */
  unsigned long phase;
  long ref_stops_at;      /* the reference stops at this cycle */
  int flags_absent;       /* STATUS.ref_absent follows a dead reference (0: the flag is broken) */
  long lock_after;        /* cycles after the enable until lock */
  long fail_after;        /* cycles after the enable until search_failed */
  long lose_at;           /* lock lost for good at this cycle */
  long gap_at;            /* a reference gap taken while locked at this cycle */
  unsigned band;
  int ctrl_stuck;         /* CTRL reads 0 whatever is written */
  int rot_stopped;        /* fdiv stopped: the rotator never moves */
  int rot_tracking;       /* rot_step out of manual mode: +1 up every fdiv cycle, -1 down, 0 hold */
  int rot_ctrl_stuck;     /* ROT_CTRL reads 0 whatever is written */

  /* State */
  long now;
  unsigned ctrl;
  long enable_at;
  int lost_for_good;
  long gap_until;
  int lost_lock;          /* sticky */
  int ref_gap;            /* sticky */
  unsigned count_high;
  unsigned rot_code;      /* the rotator's code in the fdiv domain */
  unsigned rot_seen[ROT_CROSSING + 1]; /* the code over the last cycles, as ROT_CODE reads it late */
  unsigned rot_manual;    /* ROT_CTRL and the target as written, and as the fdiv domain has them */
  unsigned rot_target;
  unsigned rot_manual_fdiv;
  unsigned rot_target_fdiv;
  long rot_written_at;
  unsigned long rot_phase; /* fdiv cycles: reference kHz accumulated over reg_clk cycles */
  long rot_ups;
  long rot_downs;

  /* Record */
  unsigned ctrl_writes;
  unsigned ctrl_written[MAX_WRITES];
  long ctrl_written_at[MAX_WRITES];
  long last_locked_read_at;  /* the last STATUS read that found lock: the bring-up's judgement */
  unsigned accesses;
  long rot_target_written_at;
  long rot_ctrl_written_at;
  int status_cleared;
  int events_cleared;
} device;

static void device_init(device *d, unsigned long reg_khz, unsigned long ref_khz) {
  memset(d, 0, sizeof *d);
  d->id = NSK_ID_VALUE;
  d->reg_khz = reg_khz;
  d->ref_khz = ref_khz;
  d->ref_stops_at = NEVER;
  d->flags_absent = 1;
  d->lock_after = 700;
  d->fail_after = NEVER;
  d->lose_at = NEVER;
  d->gap_at = NEVER;
  d->band = 7;
  d->ctrl = NSK_CTRL_RESET;
  d->enable_at = NEVER;
  d->gap_until = NEVER;
  d->last_locked_read_at = NEVER;
  d->rot_written_at = NEVER;
  d->rot_target_written_at = NEVER;
  d->rot_ctrl_written_at = NEVER;
}

/* One fdiv cycle of the rotator: the manual walk the shorter way round, up at half a turn, or rot_step */
static void rot_fdiv_cycle(device *d) {
  int step = 0;
  if (d->rot_manual_fdiv) {
    unsigned up = (d->rot_target_fdiv + NSK_ROT_CODES - d->rot_code) % NSK_ROT_CODES;
    step = up == 0u ? 0 : up <= NSK_ROT_CODES / 2u ? 1 : -1;
  } else {
    step = d->rot_tracking;
  }
  if (step > 0) {
    d->rot_code = (d->rot_code + 1u) % NSK_ROT_CODES;
    d->rot_ups += 1;
  } else if (step < 0) {
    d->rot_code = (d->rot_code + NSK_ROT_CODES - 1u) % NSK_ROT_CODES;
    d->rot_downs += 1;
  }
}

static int ref_running(const device *d, long t) {
  return d->ref_khz != 0u && (d->ref_stops_at == NEVER || t < d->ref_stops_at);
}

static unsigned long long edges_to(const device *d, long t) {
  return ((unsigned long long)t * d->ref_khz + d->phase) / d->reg_khz;
}

static int ref_absent(const device *d) {
  if (!d->flags_absent) return 0;
  if (d->ref_khz == 0u) return d->now >= DEAD_CYCLES;
  return d->ref_stops_at != NEVER && d->now >= d->ref_stops_at + DEAD_CYCLES;
}

static unsigned ref_count(const device *d) {
  long window, end;
  unsigned long long count;
  if (d->ref_khz == 0u || ref_absent(d) || d->now < FIRST_WINDOW_END) return 0u;
  window = (d->now - FIRST_WINDOW_END) / 1024;
  end = FIRST_WINDOW_END - 3 + 1024 * window;
  if (!ref_running(d, end)) end = d->ref_stops_at;
  if (window == 0) {
    count = edges_to(d, end) - 2u;
  } else {
    long start = end - 1024;
    count = edges_to(d, end) - edges_to(d, start);
  }
  return count > 0xFFFFu ? 0xFFFFu : (unsigned)count;
}

static int enabled(const device *d) { return (d->ctrl & NSK_CTRL_ENABLE) != 0u; }

static int failed(const device *d) {
  return enabled(d) && d->fail_after != NEVER && d->now >= d->enable_at + d->fail_after;
}

static int locked(const device *d) {
  if (!enabled(d) || d->lock_after == NEVER || failed(d) || d->lost_for_good || ref_absent(d)) return 0;
  if (d->gap_until != NEVER && d->now < d->gap_until) return 0;
  return d->now >= d->enable_at + d->lock_after;
}

/* One reg_clk cycle: the events of the scenario */
static void tick(device *d) {
  unsigned i;
  d->now += 1;
  /* The rotator: what was written reaches the fdiv domain after the crossing; fdiv runs at the reference */
  if (d->rot_written_at != NEVER && d->now >= d->rot_written_at + ROT_CROSSING) {
    d->rot_manual_fdiv = d->rot_manual;
    d->rot_target_fdiv = d->rot_target;
  }
  if (!d->rot_stopped && d->ref_khz != 0u) {
    d->rot_phase += d->ref_khz;
    while (d->rot_phase >= d->reg_khz) {
      d->rot_phase -= d->reg_khz;
      rot_fdiv_cycle(d);
    }
  }
  for (i = ROT_CROSSING; i > 0u; --i) d->rot_seen[i] = d->rot_seen[i - 1u];
  d->rot_seen[0] = d->rot_code;
  if (d->now == d->lose_at) {
    if (locked(d)) d->lost_lock = 1;
    d->lost_for_good = 1;
  }
  if (d->now == d->gap_at) {
    if (locked(d)) d->lost_lock = 1;
    d->ref_gap = 1;
    d->gap_until = d->now + GAP_HOLD_CYCLES;
  }
}

static unsigned status_of(const device *d) {
  unsigned status = 0u;
  if (locked(d)) status |= NSK_STATUS_LOCKED | NSK_STATUS_SEARCH_DONE;
  if (d->lost_lock) status |= NSK_STATUS_LOST_LOCK;
  if (failed(d)) status |= NSK_STATUS_SEARCH_FAILED | NSK_STATUS_SEARCH_DONE | NSK_STATUS_LOCK_TIMEOUT;
  if (ref_absent(d)) status |= NSK_STATUS_REF_ABSENT;
  if (enabled(d) && !locked(d) && !failed(d)) status |= NSK_STATUS_BUSY;
  return status;
}

static unsigned device_read(void *ctx, unsigned addr) {
  device *d = ctx;
  unsigned value = 0u, count;
  d->accesses += 1u;
  switch (addr) {
    case NSK_ADDR_CTRL: value = d->ctrl_stuck ? 0u : d->ctrl; break;
    case NSK_ADDR_BAND: value = d->band; break;
    case NSK_ADDR_TRIM: {
      unsigned range = (d->ctrl & NSK_CTRL_RANGE_MASK) >> NSK_CTRL_RANGE_SHIFT;
      value = trim_table[range > 2u ? 2u : range][d->band];
      break;
    }
    case NSK_ADDR_STATUS:
      value = status_of(d);
      if (value & NSK_STATUS_LOCKED) d->last_locked_read_at = d->now;
      break;
    case NSK_ADDR_REFCOUNT_LOW:
      count = ref_count(d);
      d->count_high = count >> 8;
      value = count & 0xFFu;
      break;
    case NSK_ADDR_REFCOUNT_HIGH: value = d->count_high; break;
    case NSK_ADDR_SEARCH_COUNT: value = 64u; break;
    case NSK_ADDR_EVENTS: value = d->ref_gap ? NSK_EVENTS_REF_GAP : 0u; break;
    case NSK_ADDR_ROT_CTRL: value = d->rot_ctrl_stuck ? 0u : d->rot_manual; break;
    case NSK_ADDR_ROT_CODE: value = d->rot_seen[ROT_CROSSING]; break;
    case NSK_ADDR_ID: value = d->id; break;
    default: value = 0u; break;
  }
  tick(d);
  return value;
}

static void device_write(void *ctx, unsigned addr, unsigned data) {
  device *d = ctx;
  d->accesses += 1u;
  if (addr == NSK_ADDR_CTRL) {
    if (!(d->ctrl & NSK_CTRL_ENABLE) && (data & NSK_CTRL_ENABLE)) {
      /* The sequencer starts afresh on every enable */
      d->enable_at = d->now;
      d->lost_for_good = 0;
    }
    d->ctrl = data & 0x3Fu;
    if (d->ctrl_writes < MAX_WRITES) {
      d->ctrl_written[d->ctrl_writes] = d->ctrl;
      d->ctrl_written_at[d->ctrl_writes] = d->now;
    }
    d->ctrl_writes += 1u;
  } else if (addr == NSK_ADDR_STATUS && (data & NSK_STATUS_LOST_LOCK)) {
    d->lost_lock = 0;
    d->status_cleared = 1;
  } else if (addr == NSK_ADDR_EVENTS && (data & NSK_EVENTS_REF_GAP)) {
    d->ref_gap = 0;
    d->events_cleared = 1;
  } else if (addr == NSK_ADDR_ROT_CTRL) {
    d->rot_manual = data & NSK_ROT_CTRL_MANUAL;
    d->rot_written_at = d->now;
    d->rot_ctrl_written_at = d->now;
  } else if (addr == NSK_ADDR_ROT_CODE && data < NSK_ROT_CODES) {
    d->rot_target = data;
    d->rot_written_at = d->now;
    d->rot_target_written_at = d->now;
  }
  tick(d);
}

static void device_wait(void *ctx, unsigned long cycles) {
  device *d = ctx;
  unsigned long i;
  for (i = 0; i < cycles; ++i) tick(d);
}

static nsk_status run(device *d, nsk_result *result) {
  nsk_io io;
  nsk_config config;
  io.read = device_read;
  io.write = device_write;
  io.wait = device_wait;
  io.ctx = d;
  nsk_default_config(&config, d->reg_khz);
  return nsk_bringup(&io, &config, result);
}

static nsk_status check_after(device *d) {
  nsk_io io;
  io.read = device_read;
  io.write = device_write;
  io.wait = device_wait;
  io.ctx = d;
  return nsk_check(&io);
}

static unsigned range_of(unsigned ctrl) { return (ctrl & NSK_CTRL_RANGE_MASK) >> NSK_CTRL_RANGE_SHIFT; }

static const unsigned long reg_khz_cases[] = {10000ul, 100000ul, 200000ul};

/* Reference phases: at the start, in the middle and at the end of a reg_clk period */
static unsigned long phase_case(unsigned long reg_khz, int which) {
  return which == 0 ? 0u : which == 1 ? reg_khz / 2u : reg_khz - 1u;
}

/* The OK path at 250 MHz: enable before the count, range kept, band and trim read back, flags cleared */
static void test_ok_nominal(void) {
  device d;
  nsk_result r;
  nsk_status s;
  device_init(&d, 200000ul, 250000ul);
  s = run(&d, &r);
  CHECK(s == NSK_OK, "status %s", nsk_status_name(s));
  CHECK(r.status == s, "result status %s", nsk_status_name(r.status));
  CHECK(d.ctrl_writes >= 1u && (d.ctrl_written[0] & NSK_CTRL_ENABLE), "first CTRL write enables");
  CHECK(d.ctrl_written_at[0] < FIRST_WINDOW_END, "enable at cycle %ld, before the first count", d.ctrl_written_at[0]);
  CHECK(d.ctrl == (NSK_CTRL_ENABLE | (1u << NSK_CTRL_RANGE_SHIFT)), "CTRL 0x%02X", d.ctrl);
  CHECK(r.ref_range == 1u && r.range_writes == 0u, "range %u, %u range writes", r.ref_range, r.range_writes);
  CHECK(r.ref_count == 1280u, "whole window count %u", r.ref_count);
  CHECK(r.ref_khz == 250000ul, "reference %lu kHz", r.ref_khz);
  CHECK(r.band == 7u && r.trim == trim_table[1][7], "band %u, trim %u", r.band, r.trim);
  CHECK(r.search_count == 64u, "search count %u", r.search_count);
  CHECK(r.last_status & NSK_STATUS_LOCKED, "last status 0x%02X", r.last_status);
  CHECK(d.status_cleared && d.events_cleared, "sticky flags cleared");
  CHECK(r.cycles == (unsigned long)d.now, "cycles %lu counted, %ld spent", r.cycles, d.now);
  CHECK(check_after(&d) == NSK_OK, "check after bring-up");
}

/* The ends of the range at 10, 100 and 200 MHz reg_clk and three phases: OK, the range of each end written
   before lock is judged, the trim of that range read back */
static void test_ok_ends(void) {
  static const unsigned long refs[] = {212500ul, 287500ul};
  static const unsigned ranges[] = {0u, 2u};
  unsigned i, j;
  int which;
  for (i = 0; i < 3; ++i) {
    for (j = 0; j < 2; ++j) {
      for (which = 0; which < 3; ++which) {
        device d;
        nsk_result r;
        nsk_status s;
        device_init(&d, reg_khz_cases[i], refs[j]);
        d.phase = phase_case(d.reg_khz, which);
        d.band = j == 0 ? 10u : 5u;
        s = run(&d, &r);
        CHECK(s == NSK_OK, "%lu kHz at reg_clk %lu kHz, phase %d: %s (count %u)", refs[j], d.reg_khz, which,
              nsk_status_name(s), r.ref_count);
        CHECK(r.ref_range == ranges[j] && range_of(d.ctrl) == ranges[j], "range %u, CTRL 0x%02X", r.ref_range,
              d.ctrl);
        CHECK(d.ctrl_writes >= 2u && d.ctrl_written_at[d.ctrl_writes - 1u] < d.last_locked_read_at,
              "range written at %ld, lock read at %ld", d.ctrl_written_at[d.ctrl_writes - 1u],
              d.last_locked_read_at);
        CHECK(r.trim == trim_table[ranges[j]][d.band], "trim %u", r.trim);
      }
    }
  }
}

/* Just outside the range and far above it: refused, and the loop left disabled */
static void test_refused(void) {
  static const unsigned long refs[] = {212000ul, 288000ul, 300000ul};
  static const nsk_status expected[] = {NSK_REF_TOO_SLOW, NSK_REF_TOO_FAST, NSK_REF_TOO_FAST};
  unsigned i, j;
  int which;
  for (i = 0; i < 3; ++i) {
    for (j = 0; j < 3; ++j) {
      for (which = 0; which < 3; ++which) {
        device d;
        nsk_result r;
        nsk_status s;
        device_init(&d, reg_khz_cases[i], refs[j]);
        d.phase = phase_case(d.reg_khz, which);
        s = run(&d, &r);
        CHECK(s == expected[j], "%lu kHz at reg_clk %lu kHz, phase %d: %s (count %u)", refs[j], d.reg_khz,
              which, nsk_status_name(s), r.ref_count);
        CHECK(!enabled(&d), "loop left enabled");
        CHECK(r.cycles < (unsigned long)FIRST_WINDOW_END + 1024ul + 64ul, "stopped after %lu cycles", r.cycles);
      }
    }
  }
}

/* The limits from the count at every reg_clk from 10 to 200 MHz in 1 kHz steps: every count within one of the
   exact count (both ends included) is judged right at 212.0, 212.5, 287.5, 288.0 and 300 MHz */
static void test_count_limits(void) {
  static const unsigned long refs[] = {212000ul, 212500ul, 287500ul, 288000ul, 300000ul};
  static const nsk_status expected[] = {NSK_REF_TOO_SLOW, NSK_OK, NSK_OK, NSK_REF_TOO_FAST, NSK_REF_TOO_FAST};
  unsigned long reg_khz;
  unsigned j;
  long wrong = 0, judged = 0;
  for (reg_khz = 10000ul; reg_khz <= 200000ul; ++reg_khz) {
    for (j = 0; j < 5; ++j) {
      /* Readings n within one of the exact count c = 1024 f / g: |n g - 1024 f| <= g */
      unsigned long long numerator = 1024ull * refs[j];
      unsigned long long q = numerator / reg_khz;
      unsigned long long n;
      for (n = q - 1u; n <= q + 2u; ++n) {
        if (n * reg_khz + reg_khz < numerator || n * reg_khz > numerator + reg_khz) continue;
        ++judged;
        if (nsk_judge_count((unsigned)n, reg_khz) != expected[j]) {
          if (wrong < 5) printf("  wrong: reg_clk %lu kHz, reference %lu kHz, count %llu\n", reg_khz, refs[j], n);
          ++wrong;
        }
      }
    }
  }
  CHECK(wrong == 0, "%ld of %ld counts judged wrong", wrong, judged);
  CHECK(judged >= 5L * 190001L * 2L, "%ld counts judged", judged);

  /* The figures of the comment at 10 and 200 MHz, and the 100 MHz ones */
  CHECK(nsk_count_low(200000ul) == 1087ul && nsk_count_high(200000ul) == 1473ul, "200 MHz: %lu to %lu",
        nsk_count_low(200000ul), nsk_count_high(200000ul));
  CHECK(nsk_count_low(10000ul) == 21710ul && nsk_count_high(10000ul) == 29490ul, "10 MHz: %lu to %lu",
        nsk_count_low(10000ul), nsk_count_high(10000ul));
  CHECK(nsk_count_low(100000ul) == 2172ul && nsk_count_high(100000ul) == 2948ul, "100 MHz: %lu to %lu",
        nsk_count_low(100000ul), nsk_count_high(100000ul));
  CHECK(nsk_judge_count(0u, 200000ul) == NSK_REF_ABSENT, "count 0");
  CHECK(nsk_judge_count(0xFFFFu, 10000ul) == NSK_REF_TOO_FAST, "saturated count at 10 MHz");
}

/* No reference: the absent flag, or a count that never arrives */
static void test_absent(void) {
  device d;
  nsk_result r;
  nsk_status s;
  unsigned i;
  for (i = 0; i < 3; ++i) {
    device_init(&d, reg_khz_cases[i], 0ul);
    s = run(&d, &r);
    CHECK(s == NSK_REF_ABSENT, "reg_clk %lu kHz: %s", d.reg_khz, nsk_status_name(s));
    CHECK(d.now < FIRST_WINDOW_END, "stopped at cycle %ld, on the flag", d.now);
    CHECK(!enabled(&d), "loop left enabled");
  }

  device_init(&d, 200000ul, 0ul);
  d.flags_absent = 0;
  s = run(&d, &r);
  CHECK(s == NSK_REF_ABSENT, "no flag and no count: %s", nsk_status_name(s));
  CHECK(d.now >= 3L * 1024L, "gave up at cycle %ld", d.now);

  /* The reference stops after the whole window, while lock is awaited */
  device_init(&d, 200000ul, 250000ul);
  d.lock_after = NEVER;
  d.ref_stops_at = 2100;
  s = run(&d, &r);
  CHECK(s == NSK_REF_ABSENT, "stopped while awaiting lock: %s", nsk_status_name(s));
}

static void test_no_device(void) {
  device d;
  nsk_result r;
  nsk_status s;
  device_init(&d, 200000ul, 250000ul);
  d.id = 0x00u;
  s = run(&d, &r);
  CHECK(s == NSK_NO_DEVICE, "ID 0x00: %s", nsk_status_name(s));
  CHECK(d.ctrl_writes == 0u, "%u CTRL writes to a wrong ID", d.ctrl_writes);

  device_init(&d, 200000ul, 250000ul);
  d.ctrl_stuck = 1;
  s = run(&d, &r);
  CHECK(s == NSK_NO_DEVICE, "CTRL not read back: %s", nsk_status_name(s));
  CHECK(r.cycles < (unsigned long)FIRST_WINDOW_END + 1024ul + 64ul, "stopped after %lu cycles", r.cycles);
}

static void test_reg_clk_range(void) {
  static const unsigned long outside[] = {0ul, 9999ul, 200001ul, 1000000ul};
  static const unsigned long inside[] = {10000ul, 200000ul};
  unsigned i;
  for (i = 0; i < 4; ++i) {
    device d;
    nsk_result r;
    nsk_status s;
    device_init(&d, outside[i] ? outside[i] : 1ul, 250000ul);
    {
      nsk_io io;
      nsk_config config;
      io.read = device_read;
      io.write = device_write;
      io.wait = device_wait;
      io.ctx = &d;
      nsk_default_config(&config, 200000ul);
      config.reg_clk_khz = outside[i];
      s = nsk_bringup(&io, &config, &r);
    }
    CHECK(s == NSK_REG_CLK_RANGE, "%lu kHz: %s", outside[i], nsk_status_name(s));
    CHECK(d.accesses == 0u, "%u register accesses", d.accesses);
  }
  for (i = 0; i < 2; ++i) {
    device d;
    nsk_result r;
    device_init(&d, inside[i], 250000ul);
    CHECK(run(&d, &r) == NSK_OK, "%lu kHz refused", inside[i]);
  }
}

static void test_search_failed(void) {
  device d;
  nsk_result r;
  nsk_status s;
  device_init(&d, 200000ul, 250000ul);
  d.lock_after = NEVER;
  d.fail_after = 2800;
  s = run(&d, &r);
  CHECK(s == NSK_SEARCH_FAILED, "%s", nsk_status_name(s));
  CHECK(r.last_status & NSK_STATUS_SEARCH_FAILED, "last status 0x%02X", r.last_status);
  CHECK(!enabled(&d), "loop left enabled");
}

static void test_lock_timeout(void) {
  unsigned i;
  for (i = 0; i < 3; ++i) {
    device d;
    nsk_result r;
    nsk_status s;
    nsk_config config;
    device_init(&d, reg_khz_cases[i], 250000ul);
    d.lock_after = NEVER;
    s = run(&d, &r);
    nsk_default_config(&config, d.reg_khz);
    CHECK(s == NSK_LOCK_TIMEOUT, "reg_clk %lu kHz: %s", d.reg_khz, nsk_status_name(s));
    CHECK(r.cycles >= 2048ul + config.lock_timeout, "gave up after %lu cycles", r.cycles);
    CHECK(!enabled(&d), "loop left enabled");
  }
}

/* A poll interval of 0 is taken as 1 and still ends */
static void test_zero_poll(void) {
  device d;
  nsk_result r;
  nsk_io io;
  nsk_config config;
  nsk_status s;
  device_init(&d, 200000ul, 250000ul);
  io.read = device_read;
  io.write = device_write;
  io.wait = device_wait;
  io.ctx = &d;
  nsk_default_config(&config, d.reg_khz);
  config.poll_cycles = 0u;
  s = nsk_bringup(&io, &config, &r);
  CHECK(s == NSK_OK, "%s", nsk_status_name(s));
  device_init(&d, 200000ul, 0ul);
  d.flags_absent = 0;
  s = nsk_bringup(&io, &config, &r);
  CHECK(s == NSK_REF_ABSENT, "no count with a poll of 0: %s", nsk_status_name(s));
}

/* A bring-up long after reset: the first count seen is a whole window and the first estimate reads high, so
   the range is written twice and ends right */
static void test_range_settled_by_whole_window(void) {
  device d;
  nsk_result r;
  nsk_status s;
  device_init(&d, 200000ul, 262300ul);
  device_wait(&d, 20000ul);
  d.enable_at = NEVER;
  s = run(&d, &r);
  CHECK(s == NSK_OK, "%s", nsk_status_name(s));
  CHECK(r.range_writes == 2u, "%u range writes (first count %u, whole window %u)", r.range_writes, r.first_count,
        r.ref_count);
  CHECK(r.ref_range == 1u && range_of(d.ctrl) == 1u, "range %u, CTRL 0x%02X", r.ref_range, d.ctrl);
}

/* After bring-up: lost lock, a reference gap, a dead reference; each flag cleared once reported */
static void test_check(void) {
  device d;
  nsk_result r;
  nsk_status s;

  device_init(&d, 200000ul, 250000ul);
  CHECK(run(&d, &r) == NSK_OK, "bring-up");
  d.lose_at = d.now + 10;
  device_wait(&d, 20ul);
  s = check_after(&d);
  CHECK(s == NSK_LOCK_LOST, "lost: %s", nsk_status_name(s));
  CHECK(!d.lost_lock, "lost lock not cleared");
  s = check_after(&d);
  CHECK(s == NSK_LOCK_LOST, "still unlocked: %s", nsk_status_name(s));

  device_init(&d, 200000ul, 250000ul);
  CHECK(run(&d, &r) == NSK_OK, "bring-up");
  d.gap_at = d.now + 10;
  device_wait(&d, 20ul);
  s = check_after(&d);
  CHECK(s == NSK_REF_GAP, "gap: %s", nsk_status_name(s));
  CHECK(!d.ref_gap && !d.lost_lock, "gap and lost lock not cleared");
  device_wait(&d, (unsigned long)GAP_HOLD_CYCLES);
  s = check_after(&d);
  CHECK(s == NSK_OK, "locked again after the gap: %s", nsk_status_name(s));

  device_init(&d, 200000ul, 250000ul);
  CHECK(run(&d, &r) == NSK_OK, "bring-up");
  d.ref_stops_at = d.now + 10;
  device_wait(&d, 1000ul);
  s = check_after(&d);
  CHECK(s == NSK_REF_ABSENT, "dead reference: %s", nsk_status_name(s));
}

static nsk_status rot_move(device *d, unsigned code, unsigned *read) {
  nsk_io io;
  nsk_config config;
  io.read = device_read;
  io.write = device_write;
  io.wait = device_wait;
  io.ctx = d;
  nsk_default_config(&config, d->reg_khz);
  return nsk_rot_move(&io, &config, code, read);
}

/* The rotator to a code and back: the target before manual mode, the shorter way round, the code read back */
static void test_rot_move(void) {
  static const unsigned codes[] = {100u, 20u, 159u, 0u, 80u};
  static const long ups[] = {0, 80, 0, 1, 80};
  static const long downs[] = {60, 0, 21, 0, 0};
  unsigned i, j, read;
  nsk_status s;
  for (i = 0; i < 3; ++i) {
    device d;
    device_init(&d, reg_khz_cases[i], 212500ul);
    for (j = 0; j < 5; ++j) {
      long up0 = d.rot_ups, down0 = d.rot_downs;
      s = rot_move(&d, codes[j], &read);
      CHECK(s == NSK_OK, "reg_clk %lu kHz, code %u: %s", d.reg_khz, codes[j], nsk_status_name(s));
      CHECK(read == codes[j] && d.rot_code == codes[j], "code %u: read %u, at %u", codes[j], read, d.rot_code);
      CHECK(d.rot_ups - up0 == ups[j] && d.rot_downs - down0 == downs[j], "code %u: %ld up, %ld down", codes[j],
            d.rot_ups - up0, d.rot_downs - down0);
      CHECK(d.rot_target_written_at < d.rot_ctrl_written_at, "the target written before manual mode");
      CHECK(d.rot_manual == NSK_ROT_CTRL_MANUAL, "left in manual mode");
    }
  }
}

/* A code read while rot_step still moves the rotator, before manual mode reaches the fdiv domain, is not taken
   for arrival */
static void test_rot_move_while_tracking(void) {
  device d;
  unsigned read, target;
  nsk_status s;
  device_init(&d, 200000ul, 250000ul);
  d.rot_tracking = 1;
  device_wait(&d, 40ul);
  /* The code at the call: the first reads would find it while rot_step still moves the code on */
  target = d.rot_code;
  s = rot_move(&d, target, &read);
  CHECK(s == NSK_OK && read == target && d.rot_code == target && d.rot_manual_fdiv, "%s, read %u, at %u",
        nsk_status_name(s), read, d.rot_code);
  device_wait(&d, 40ul);
  CHECK(d.rot_code == read, "held at %u in manual mode, at %u", read, d.rot_code);
  {
    nsk_io io;
    io.read = device_read;
    io.write = device_write;
    io.wait = device_wait;
    io.ctx = &d;
    nsk_rot_release(&io);
  }
  device_wait(&d, 40ul);
  CHECK(d.rot_manual == 0u && d.rot_code != read, "released: manual %u, code %u moved on", d.rot_manual, d.rot_code);
}

/* A code above 159 makes no access; a stopped fdiv times out; ROT_CTRL not read back is no device */
static void test_rot_move_errors(void) {
  device d;
  unsigned read = 7u, i;
  nsk_status s;
  device_init(&d, 200000ul, 250000ul);
  s = rot_move(&d, 160u, &read);
  CHECK(s == NSK_ROT_CODE_RANGE && d.accesses == 0u && read == 0u, "code 160: %s, %u accesses", nsk_status_name(s),
        d.accesses);
  CHECK(rot_move(&d, 255u, NULL) == NSK_ROT_CODE_RANGE, "code 255");
  for (i = 0; i < 3; ++i) {
    device_init(&d, reg_khz_cases[i], 250000ul);
    d.rot_stopped = 1;
    s = rot_move(&d, 50u, &read);
    CHECK(s == NSK_ROT_TIMEOUT && read == 0u, "reg_clk %lu kHz, fdiv stopped: %s, read %u", d.reg_khz,
          nsk_status_name(s), read);
    CHECK(d.now >= (long)nsk_rot_timeout(d.reg_khz) && d.now < (long)nsk_rot_timeout(d.reg_khz) + 40,
          "gave up at cycle %ld, time-out %lu", d.now, nsk_rot_timeout(d.reg_khz));
  }
  device_init(&d, 200000ul, 250000ul);
  d.rot_ctrl_stuck = 1;
  s = rot_move(&d, 50u, &read);
  CHECK(s == NSK_NO_DEVICE, "ROT_CTRL not read back: %s", nsk_status_name(s));
  /* The time-out of the comment, and the slowest walk inside it at every reg_clk */
  CHECK(nsk_rot_timeout(200000ul) == 182ul, "time-out at 200 MHz %lu", nsk_rot_timeout(200000ul));
  for (i = 0; i < 3; ++i) {
    device_init(&d, reg_khz_cases[i], 212500ul);
    s = rot_move(&d, 80u, &read);
    CHECK(s == NSK_OK && d.now < (long)nsk_rot_timeout(d.reg_khz) / 2 + 16, "half a turn at reg_clk %lu kHz: %s "
          "in %ld cycles", d.reg_khz, nsk_status_name(s), d.now);
  }
}

static void test_names(void) {
  int i, j;
  for (i = 0; i < NSK_STATUS_COUNT; ++i) {
    const char *name = nsk_status_name((nsk_status)i);
    CHECK(name != NULL && name[0] != '\0' && strcmp(name, "unknown status") != 0, "status %d has no name", i);
    for (j = 0; j < i; ++j) CHECK(strcmp(name, nsk_status_name((nsk_status)j)) != 0, "%d and %d share %s", i, j, name);
  }
  CHECK(strcmp(nsk_status_name(NSK_STATUS_COUNT), "unknown status") == 0, "past the last status");
  CHECK(strcmp(nsk_status_name(NSK_REF_TOO_SLOW), "reference too slow") == 0, "too slow's name");
}

int main(void) {
  test_ok_nominal();
  test_ok_ends();
  test_refused();
  test_count_limits();
  test_absent();
  test_no_device();
  test_reg_clk_range();
  test_search_failed();
  test_lock_timeout();
  test_range_settled_by_whole_window();
  test_zero_poll();
  test_check();
  test_rot_move();
  test_rot_move_while_tracking();
  test_rot_move_errors();
  test_names();
  printf("test_bringup: %d checks, %d failures\n", checks, failures);
  return failures == 0 ? 0 : 1;
}
