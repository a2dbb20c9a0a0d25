from dataclasses import dataclass

from .magic import snap

# GEOMETRY OF ONE GENERATED FINGER, um from its centre
STRIP_IN = 0.03        # S/D metal1 strip, inner edge past the gate edge
STRIP_OUT = 0.26       # S/D metal1 strip, outer edge past the gate edge
PAD_LOW = 0.16         # gate contact pad, above the top of the diffusion
PAD_HIGH = 0.39
STRIP_OVERLAP = 0.1    # diode strip overlaps the generator's S/D metal1 by this much
SD_LENGTH = 0.29       # S/D diffusion from the gate edge to the outer edge
DIFF_SHIFT = -0.155    # diffusion centre below the finger's centre (room for the top gate contact)

# ROW PLAN
FINGER_GAP = 1.0       # finger pitch is L plus this
TRACK_PITCH = 1.0
TRACK_HALF = 0.25      # metal2 tracks are 0.5 um wide
TRACK_CLEAR = 0.75     # first track centre from the diffusion edge
STUB_HALF = 0.15       # gate stub is 0.3 um of metal1
TAP_HALF = 0.3         # substrate tap strip, psubdiff half height
STRAP_OUT = 0.8        # end straps joining the two tap strips, outside the row


# Magic's LU.2 grows the tap contacts by 14.915 um in square steps and wants every n-diffusion
# covered, so the reach is counted from the contacts, with 50 nm to spare.
TAP_REACH_UM = 14.915 - 0.05
TAP_CONTACT_HALF = 0.1


def farthest_from_tap(finger_w, below, above):
    """Distance from the middle of a finger's diffusion to the nearer row of tap contacts, um."""
    to_top = finger_w / 2 + 0.44 + TRACK_CLEAR + (above - 1) * TRACK_PITCH + 1.1 - TAP_CONTACT_HALF
    to_bottom = finger_w / 2 + 0.13 + TRACK_CLEAR + (below - 1) * TRACK_PITCH + 1.1 - TAP_CONTACT_HALF
    return (to_top + to_bottom) / 2


@dataclass(frozen=True)
class Finger:
    device: str
    gate: str
    left: str
    right: str


@dataclass(frozen=True)
class Port:
    name: str
    layer: str
    rect: tuple


def mirror_about_centre(slots):
    """Fingers left of the centre have their source on the left; the right half is drawn as its mirror image."""
    fingers = []
    half = len(slots) / 2
    for index, (device, gate, source, drain) in enumerate(slots):
        if index + 0.5 <= half:
            fingers.append(Finger(device, gate, source, drain))
        else:
            fingers.append(Finger(device, gate, drain, source))
    return fingers


def draw_row(script, fingers, finger_w, l, below, above, body, pin_order):
    """Draw single-finger nfets in a row with metal2 tracks for the nets and p-tap strips for the body.

    Nets in `below` get tracks under the row, nearest first, and take the S/D strips; nets in
    `above` get tracks over it and take the gates. A gate that shares a net with one of its own
    strips (a diode or a dummy) is joined to that strip at the top of the finger.
    """
    pitch = l + FINGER_GAP
    half_x = l / 2 + SD_LENGTH
    diff_bottom = -finger_w / 2 + DIFF_SHIFT
    diff_top = finger_w / 2 + DIFF_SHIFT
    below_y = {net: diff_bottom - 0.13 - TRACK_CLEAR - k * TRACK_PITCH for k, net in enumerate(below)}
    above_y = {net: diff_top + 0.44 + TRACK_CLEAR + k * TRACK_PITCH for k, net in enumerate(above)}
    tap_low = min(below_y.values(), default=diff_bottom - 0.13) - 1.1
    tap_high = max(above_y.values(), default=diff_top + 0.44) + 1.1

    # Short gates bring a finger's two strips close, so their via pads move outward to keep
    # metal1 spacing to the other strip's stub.
    pad_shift = max(0.0, 0.185 - l)

    row_left = -half_x
    row_right = (len(fingers) - 1) * pitch + half_x

    # FINGERS
    for index, finger in enumerate(fingers):
        centre = index * pitch
        params = {"w": f"{finger_w:g}", "l": f"{l:g}", "nf": 1, "guard": 0, "topc": 1, "botc": 0}
        script.device(f"{finger.device}_{index}", centre, 0.0, params)

        strips = {
            "left": (centre - l / 2 - STRIP_OUT, centre - l / 2 - STRIP_IN),
            "right": (centre + l / 2 + STRIP_IN, centre + l / 2 + STRIP_OUT),
        }
        nets = {"left": finger.left, "right": finger.right}

        # source and drain strips
        for side, (x0, x1) in strips.items():
            net = nets[side]
            middle = (x0 + x1) / 2
            if net == body:
                script.paint("metal1", x0, tap_low, x1, diff_bottom + 0.1)
            elif net in below_y:
                script.paint("metal1", x0, below_y[net], x1, diff_bottom + 0.1)
                outward = -pad_shift if side == "left" else pad_shift
                script.via1(middle + outward, below_y[net])
            elif net != finger.gate:
                raise ValueError(f"net {net} of {finger.device} has no track")

        # gate
        # A diode's gate joins its strip above the diffusion. Metal1 over part of one mirror
        # device's channel would shift its threshold against the others, and no model shows it.
        joined = [side for side in ("left", "right") if nets[side] == finger.gate]
        if joined:
            side = joined[0]
            x0, x1 = strips[side]
            reach = max(0.0, 0.11 - l / 2)
            script.paint("metal1", x0, diff_top - STRIP_OVERLAP, x1, diff_top + PAD_HIGH)
            if side == "right":
                script.paint("metal1", centre + reach, diff_top + PAD_LOW, x1, diff_top + PAD_HIGH)
            else:
                script.paint("metal1", x0, diff_top + PAD_LOW, centre - reach, diff_top + PAD_HIGH)
        if finger.gate in above_y:
            script.paint("metal1", centre - STUB_HALF, diff_top + PAD_LOW, centre + STUB_HALF, above_y[finger.gate])
            script.via1(centre, above_y[finger.gate])
        elif not joined:
            raise ValueError(f"gate net {finger.gate} of {finger.device} has no track")

    # TRACKS
    ports = {}
    for net, y in {**below_y, **above_y}.items():
        script.paint("metal2", row_left - 0.3, y - TRACK_HALF, row_right + 0.3, y + TRACK_HALF)
        ports[net] = Port(net, "metal2", (row_left - 0.3, y - TRACK_HALF, row_left + 0.3, y + TRACK_HALF))

    # SUBSTRATE TAPS
    tap_left = row_left - STRAP_OUT - 0.3
    tap_right = row_right + STRAP_OUT + 0.3
    for y in (tap_low, tap_high):
        script.paint("psubdiff", tap_left, y - TAP_HALF, tap_right, y + TAP_HALF)
        script.paint("psubdiffcont", tap_left + 0.2, y - TAP_CONTACT_HALF, tap_right - 0.2, y + TAP_CONTACT_HALF)
        script.paint("locali", tap_left + 0.1, y - 0.2, tap_right - 0.1, y + 0.2)
        script.paint("viali", tap_left + 0.3, y - 0.1, tap_right - 0.3, y + 0.1)
        script.paint("metal1", tap_left + 0.1, y - 0.25, tap_right - 0.1, y + 0.25)
    for x0 in (row_left - STRAP_OUT, row_right + STRAP_OUT - 0.3):
        script.paint("metal1", x0, tap_low, x0 + 0.3, tap_high)
    ports[body] = Port(body, "metal1", (tap_left + 0.1, tap_low - 0.25, tap_left + 0.7, tap_low + 0.25))

    # PORTS
    for index, name in enumerate(pin_order, start=1):
        port = ports[name]
        script.port(name, index, port.layer, *port.rect)

    return (snap(tap_left), snap(tap_low - TAP_HALF), snap(tap_right), snap(tap_high + TAP_HALF))
