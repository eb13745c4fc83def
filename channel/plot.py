#!/usr/bin/env python3
"""Plot the channel's SDD21 and far-end crosstalk from an ngspice .ac run into doc/channel_loss.png."""

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from sst_tx import channel, spice  # noqa: E402

OUTPUT = channel.ROOT / "doc" / "channel_loss.png"
NYQUIST = 1.25e9


def main():
    driven = channel.VICTIM_NEAR + channel.AGGRESSOR_NEAR[1] + channel.AGGRESSOR_NEAR[2]
    frequency, s = channel.run_ac(spice.BUILD / "channel" / "plot", driven, 201, 10e9)
    curves = [("SDD21, victim", channel.mixed_mode(s, channel.VICTIM_FAR, channel.VICTIM_NEAR), "-"),
              ("FEXT, aggressor 1", channel.mixed_mode(s, channel.VICTIM_FAR, channel.AGGRESSOR_NEAR[1]), "-"),
              ("FEXT, aggressor 2", channel.mixed_mode(s, channel.VICTIM_FAR, channel.AGGRESSOR_NEAR[2]), "--")]

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for label, value, style in curves:
        at_nyquist = channel.db(channel.at(frequency, value, NYQUIST))
        axes.plot(frequency[1:] / 1e9, channel.db(value[1:]), style, label=f"{label} ({at_nyquist:.1f} dB)")
    axes.axvline(NYQUIST / 1e9, color="grey", linewidth=0.8)
    axes.set_xlim(0, 10)
    axes.set_ylim(-60, 0)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("dB, 100 ohm differential ports")
    axes.set_title("Channel model, ngspice .ac of channel/channel.spice (channel/plot.py)", fontsize=9)
    axes.grid(True, linewidth=0.4)
    axes.legend(fontsize=8, loc="lower left", title="at 1.25 GHz in brackets", title_fontsize=8)
    figure.tight_layout()
    figure.savefig(OUTPUT)
    print(f"wrote {OUTPUT}")


if __name__ == "__main__":
    main()
