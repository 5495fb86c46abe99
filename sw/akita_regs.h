#ifndef AKITA_REGS_H
#define AKITA_REGS_H

/* byte offsets from the base of the register block */
#define AKITA_CTRL        0x00u
#define AKITA_RATIO       0x04u
#define AKITA_BAND        0x08u
#define AKITA_INTEGRATOR  0x0Cu
#define AKITA_GAINS       0x10u
#define AKITA_STATUS      0x14u
#define AKITA_CODES       0x18u
#define AKITA_TRIM        0x1Cu
#define AKITA_GAINS_USED  0x20u
#define AKITA_ID          0x24u

#define AKITA_ID_VALUE    0x414B4631u

/* CTRL */
#define AKITA_CTRL_HOLD      (1u << 0)
#define AKITA_CTRL_BAND_OVR  (1u << 1)
#define AKITA_CTRL_INT_OVR   (1u << 2)
#define AKITA_CTRL_GAIN_OVR  (1u << 3)

/* RATIO */
#define AKITA_RATIO_N(value)  ((value) & 0x1Fu)
#define AKITA_RATIO_P(value)  (((value) >> 8) & 0x7u)
#define AKITA_RATIO_S(value)  (((value) >> 12) & 0x3u)

/* STATUS */
#define AKITA_STATUS_STATE(value)  ((value) & 0xFu)
#define AKITA_STATUS_LOCKED        (1u << 4)
#define AKITA_STATUS_LOCK_LOST     (1u << 5)
#define AKITA_STATUS_ERROR(value)  (((value) >> 8) & 0x7u)

/* CODES */
#define AKITA_CODES_BAND(value)       ((value) & 0x1Fu)
#define AKITA_CODES_FINE(value)       (((value) >> 8) & 0x7Fu)
#define AKITA_CODES_BAND_STEP(value)  (((value) >> 16) & 0xFFu)

/* TRIM and GAINS_USED */
#define AKITA_TRIM_G(value)    ((value) & 0xFFFu)
#define AKITA_GAINS_KP(value)  ((value) & 0xFFFu)
#define AKITA_GAINS_KI(value)  (((value) >> 16) & 0xFFFu)

/* sequencer states */
#define AKITA_STATE_IDLE   0u
#define AKITA_STATE_LOCK   9u
#define AKITA_STATE_ERROR  15u

/* error codes of the logic */
#define AKITA_LOGIC_BAD_RATIO   1u
#define AKITA_LOGIC_TOO_SLOW    2u
#define AKITA_LOGIC_TOO_FAST    3u
#define AKITA_LOGIC_TRIM        4u
#define AKITA_LOGIC_BAND_STEP   5u

#endif
