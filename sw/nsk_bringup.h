/* Bring-up of the PLL through its register port */
#ifndef NSK_BRINGUP_H
#define NSK_BRINGUP_H

#ifdef __cplusplus
extern "C" {
#endif

/* The register port, and a wait counted in reg_clk cycles; ctx is handed back to each call */
typedef struct nsk_io {
  unsigned (*read)(void *ctx, unsigned addr);
  void (*write)(void *ctx, unsigned addr, unsigned data);
  void (*wait)(void *ctx, unsigned long reg_cycles);
  void *ctx;
} nsk_io;

typedef struct nsk_config {
  unsigned long reg_clk_khz;   /* 10000 to 200000 */
  int auto_relock;             /* CTRL.auto_relock: the logic searches again by itself after a loss */
  unsigned long count_timeout; /* reg_clk cycles to wait for the reference monitor's first count */
  unsigned long lock_timeout;  /* reg_clk cycles to wait for lock once the range is set */
  unsigned long poll_cycles;   /* reg_clk cycles between two polls (0 is taken as 1) */
} nsk_config;

typedef enum nsk_status {
  NSK_OK = 0,
  NSK_NO_DEVICE,     /* ID is not 0x4E, or CTRL does not read back what was written */
  NSK_REG_CLK_RANGE, /* the reg_clk frequency given is outside 10 to 200 MHz */
  NSK_REF_ABSENT,    /* the reference is dead, or its count never arrived */
  NSK_REF_TOO_SLOW,  /* the reference is below 212.5 MHz (212.0 MHz and below are refused) */
  NSK_REF_TOO_FAST,  /* the reference is above 287.5 MHz (288.0 MHz and above are refused) */
  NSK_SEARCH_FAILED, /* the band search ended saturated, with no band that locks */
  NSK_LOCK_TIMEOUT,  /* no lock within the time-out */
  NSK_LOCK_LOST,     /* after bring-up: lock was lost, or is low now */
  NSK_REF_GAP,       /* after bring-up: the reference stopped for a while */
  NSK_ROT_CODE_RANGE, /* a rotator code above 159 */
  NSK_ROT_TIMEOUT,   /* the rotator did not read its code within the time-out (fdiv stopped?) */
  NSK_STATUS_COUNT
} nsk_status;

typedef struct nsk_result {
  nsk_status status;
  unsigned first_count;   /* the first count seen, which may be the short first window */
  unsigned ref_count;     /* a whole window's count, the one the range and the limits come from */
  unsigned long ref_khz;  /* ref_count times reg_clk over the window, rounded down */
  unsigned ref_range;     /* CTRL.ref_range written */
  unsigned range_writes;  /* CTRL writes that changed the range after the enable */
  unsigned band;          /* BAND and TRIM read back, in use by the loop */
  unsigned trim;
  unsigned search_count;  /* SEARCH_COUNT read back */
  unsigned last_status;   /* the last STATUS read */
  unsigned long cycles;   /* reg_clk cycles the bring-up took, by its own count of waits and accesses */
} nsk_result;

/* Config with the time-outs set from the reg_clk frequency and auto-relock off */
void nsk_default_config(nsk_config *config, unsigned long reg_clk_khz);

/* Enable, run the search, set the reference range and poll lock; band and trim go into result */
nsk_status nsk_bringup(const nsk_io *io, const nsk_config *config, nsk_result *result);

/* After bring-up: a dead reference, a reference gap, or lock lost or low since the last call; the sticky
   flags seen are cleared */
nsk_status nsk_check(const nsk_io *io);

/* Move the phase rotator to a code (0 to 159) in manual mode and read it back: writes ROT_CODE's target, sets
   ROT_CTRL.manual, and polls ROT_CODE until it reads the code. The rotator walks one step an fdiv cycle, the
   shorter way round, and stays there with rot_step ignored until nsk_rot_release. code_read (may be NULL)
   gets the last code read. Needs fdiv running; a code above 159 makes no access. */
nsk_status nsk_rot_move(const nsk_io *io, const nsk_config *config, unsigned code, unsigned *code_read);

/* Hand the rotator back to the receiver's rot_step: ROT_CTRL.manual cleared */
void nsk_rot_release(const nsk_io *io);

/* reg_clk cycles nsk_rot_move polls for at most, at a reg_clk frequency */
unsigned long nsk_rot_timeout(unsigned long reg_clk_khz);

/* Judge a whole window's count: NSK_OK, NSK_REF_ABSENT (0), NSK_REF_TOO_SLOW or NSK_REF_TOO_FAST */
nsk_status nsk_judge_count(unsigned count, unsigned long reg_clk_khz);

/* Smallest and largest count accepted at a reg_clk frequency */
unsigned long nsk_count_low(unsigned long reg_clk_khz);
unsigned long nsk_count_high(unsigned long reg_clk_khz);

/* CTRL.ref_range for a reference frequency: 0 below 237.5 MHz, 1 up to 262.5 MHz, 2 above */
unsigned nsk_range_code(unsigned long ref_khz);

/* Name of a status, for messages */
const char *nsk_status_name(nsk_status status);

#ifdef __cplusplus
}
#endif

#endif
