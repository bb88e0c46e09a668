# ----------------------------------------------------------------------------
# frame.py    Slice frame edge lines and tracks
# ----------------------------------------------------------------------------

from dataclasses import dataclass
import math

GRID = 0.005
MET1_PITCH = 0.34
SITE_WIDTH = 0.46
MIN_TRACKS = 8
DEFAULT_TRACKS = 8

# Latch-up reach: every diffusion within this distance of a tap of its well
TAP_REACH = 15.0


def snap(value: float) -> float:
    return round(round(value / GRID) * GRID, 4)


# ----------------------------------------------------------------------------
# Frame
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Frame:
    """Edge lines of a slice at a given pitch, y measured from the VSS edge."""

    tracks: int
    pitch: float
    rail_width: float
    rail_strap_width: float
    well_bottom: float
    well_overhang: float
    nsdm_band_top: float
    psdm_band_bottom: float
    n_row: tuple[float, float]
    p_row: tuple[float, float]
    n_implant_top: float
    p_implant_bottom: float
    tap_width: float
    tap_implant_edge: float
    tap_x: tuple[float, float]
    p_tap: tuple[float, float]
    n_tap: tuple[float, float]
    n_tap_implant_bottom: float
    hvtp_bottom: float
    tap_hvtp_bottom: float
    signal_track: int
    signal_y: float

    @property
    def n_finger_max(self) -> float:
        return round(self.n_row[1] - self.n_row[0], 4)

    @property
    def p_finger_max(self) -> float:
        return round(self.p_row[1] - self.p_row[0], 4)


class FrameError(ValueError):
    pass


def frame(tracks: int = DEFAULT_TRACKS) -> Frame:
    if not isinstance(tracks, int) or isinstance(tracks, bool):
        raise FrameError(f"tracks must be a whole number, got {tracks!r}")
    if tracks < MIN_TRACKS:
        raise FrameError(f"tracks must be {MIN_TRACKS} or more, got {tracks}")

    pitch = round(tracks * MET1_PITCH, 4)

    # Extra height beyond 8 tracks is shared between the two device rows.
    # The rows grow and the well edge moves up by half the extra, snapped
    # to the manufacturing grid.
    extra = pitch - DEFAULT_TRACKS * MET1_PITCH
    lift = snap(extra / 2)

    # The kit's cells paint hvtp up to the VDD edge across their width. A
    # strip of it along the slice's top edge keeps a flipped row's hvtp from
    # meeting a kit cell's at a single corner, and bounds the pfet fingers
    # from above by the hvtp spacing to a non-hvt gate.
    hvtp_bottom = snap(pitch - 0.38)
    n_row = (0.37, snap(0.885 + lift))
    p_row = (snap(1.485 + lift), snap(hvtp_bottom - 0.18))

    # Signal track nearest the middle of the gap between the rows
    middle = (n_row[1] + p_row[0]) / 2
    signal_track = round((middle - MET1_PITCH / 2) / MET1_PITCH)

    return Frame(
        tracks=tracks,
        pitch=pitch,
        rail_width=0.48,
        rail_strap_width=0.17,
        well_bottom=snap(1.305 + lift),
        well_overhang=0.19,
        nsdm_band_top=0.19,
        psdm_band_bottom=snap(pitch - 0.19),
        n_row=n_row,
        p_row=p_row,
        n_implant_top=snap(1.010 + lift),
        p_implant_bottom=snap(1.360 + lift),
        tap_width=SITE_WIDTH,
        tap_implant_edge=0.45,
        tap_x=(0.135, 0.305),
        p_tap=(0.315, snap(0.845 + lift)),
        n_tap=(snap(1.520 + lift), snap(pitch - 0.315)),
        n_tap_implant_bottom=snap(1.395 + lift),
        hvtp_bottom=hvtp_bottom,
        tap_hvtp_bottom=snap(1.25 + lift),
        signal_track=signal_track,
        signal_y=round(MET1_PITCH / 2 + signal_track * MET1_PITCH, 4),
    )


def tracks_for(pitch: float) -> int:
    """Whole number of met1 tracks in a slice height given in um."""
    if not isinstance(pitch, (int, float)) or isinstance(pitch, bool) or not math.isfinite(pitch):
        raise FrameError(f"pitch must be a number of um, got {pitch!r}")
    tracks = pitch / MET1_PITCH
    whole = round(tracks)
    if abs(tracks - whole) > 1e-6:
        raise FrameError(f"pitch {pitch} is not a whole number of {MET1_PITCH} um met1 tracks; "
                         f"legal values are {MIN_TRACKS * MET1_PITCH:.2f} um and up in steps "
                         f"of {MET1_PITCH} um")
    if whole < MIN_TRACKS:
        raise FrameError(f"pitch {pitch} is {whole} tracks; legal values are {MIN_TRACKS} "
                         f"tracks ({MIN_TRACKS * MET1_PITCH:.2f} um) or more")
    return whole


def width_for(extent: float) -> float:
    """Smallest whole number of sites that holds a drawn extent."""
    sites = math.ceil(extent / SITE_WIDTH - 1e-9)
    return round(sites * SITE_WIDTH, 4)
