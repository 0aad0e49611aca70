// ----------------------------------------------------------------------------
// sky130_rules.hpp  template geometry and kit rules, in nm
// ----------------------------------------------------------------------------
#pragma once

namespace gorvel::rules {

// kit rules (SkyWater SKY130 periphery rules)
constexpr int diffSpacing         = 270;  // difftap.3
constexpr int liconSize           = 170;  // licon.1
constexpr int liconDiffEnclosure  = 40;   // licon.5a
constexpr int polyWidth           = 150;  // poly.1a
constexpr int polySpacing         = 210;  // poly.2
constexpr int polyEndcap          = 130;  // poly.8
constexpr int polyPadEnclosureX   = 80;   // licon.8a
constexpr int polyPadEnclosureY   = 50;   // licon.8
constexpr int polyLiconDiff       = 190;  // licon.14
constexpr int polyLiconPsdm       = 235;  // licon.9 with psdm.5a
constexpr int li1Width            = 170;  // li.1
constexpr int li1Spacing          = 170;  // li.3
constexpr int li1LiconEnclosure   = 80;   // li.5
constexpr int mconSize            = 170;  // ct.1
constexpr int met1Width           = 140;  // m1.1
constexpr int met1Spacing         = 140;  // m1.2
constexpr int met1McEnclosure     = 30;   // m1.4
constexpr int met1McEnclosureEnd  = 60;   // m1.5

// template
constexpr int sitePitch      = 460;
constexpr int rowHeight      = 2720;
constexpr int railHalf       = 240;   // met1 rail, 0.48 um
constexpr int li1RailHalf    = 85;
constexpr int nDiffBottom    = 235;
constexpr int pDiffTop       = 2485;
constexpr int maxNWidth      = 650;
constexpr int maxPWidth      = 1000;
constexpr int nContactBottom = 335;
constexpr int pContactTop    = 2380;
constexpr int trackPitch     = 340;
constexpr int trackOffset    = 170;
constexpr int firstTrack     = 1;
constexpr int lastTrack      = 6;
constexpr int nwellBottom    = 1305;
constexpr int nwellOverhang  = 190;

// diffusion ends, steps and moved stripes
constexpr int endEnclosure = 60;   // licon.5c, beyond an end contact
constexpr int fullWidthRun = 250;  // full width kept beside the wider gate of a step
constexpr int stripeShift  = 110;  // a stripe moved aside for a pad on the next gate line

// wells and implants, full width so that any neighbour abuts cleanly
constexpr int pwellInset  = 415;
constexpr int pwellBottom = 170;
constexpr int pwellTop    = 1015;
constexpr int nsdmBottom  = -190;
constexpr int nsdmTop     = 1015;  // 0.13 um over a 0.65 um nFET
constexpr int psdmBottom  = 1360;  // psdm.5a over a 1.00 um pFET
constexpr int psdmTop     = 2910;
constexpr int hvtpBottom  = 1305;

// gate pads sit on the N level, just above the nFET, or on the P level, just below the pFET
constexpr int nPadLiconBottom(int nWidth) { return nDiffBottom + nWidth + polyLiconDiff; }
constexpr int pPadLiconBottom(int pWidth) { return pDiffTop - pWidth - polyLiconPsdm - liconSize; }

// channel between the rows: one gate contact, or two stacked where the poly is cut
constexpr int channelHeight(int nWidth, int pWidth) { return pDiffTop - pWidth - nDiffBottom - nWidth; }
constexpr int contactChannel = polyLiconDiff + liconSize + polyLiconPsdm;
constexpr int cutChannel     = polyLiconDiff + 2 * liconSize + 2 * polyPadEnclosureY + polySpacing + polyLiconPsdm;
static_assert(contactChannel == 595 && cutChannel == 1075);
static_assert(channelHeight(maxNWidth, maxPWidth) >= contactChannel);

// pin stubs cover these met1 tracks
constexpr int firstPinTrack = 2;
constexpr int lastPinTrack  = 5;

constexpr int trackY(int track) { return trackOffset + trackPitch * track; }
constexpr int trackBottom(int track) { return trackY(track) - mconSize / 2; }
constexpr int trackTop(int track) { return trackY(track) + mconSize / 2; }
constexpr int halfSlotX(int halfSlot) { return halfSlot * sitePitch / 2; }

}  // namespace gorvel::rules
