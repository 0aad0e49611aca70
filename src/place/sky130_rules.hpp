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
constexpr int polyPadEnclosureX   = 50;   // licon.8
constexpr int polyPadEnclosureY   = 80;   // licon.8a
constexpr int polyLiconDiff       = 190;  // licon.14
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
constexpr int nDiffBottom    = 300;
constexpr int pDiffTop       = 2420;
constexpr int maxNWidth      = 420;
constexpr int maxPWidth      = 420;
constexpr int nContactBottom = 340;
constexpr int pContactTop    = 2380;
constexpr int nPadLiconBottom = 910;   // nDiffBottom + maxNWidth + polyLiconDiff
constexpr int pPadLiconTop    = 1765;  // pDiffTop - maxPWidth - 0.235 um (licon.9 with psdm.5a)
constexpr int trackPitch     = 340;
constexpr int trackOffset    = 170;
constexpr int firstTrack     = 1;
constexpr int lastTrack      = 6;
constexpr int nwellBottom    = 1305;
constexpr int nwellOverhang  = 190;

// gate pads: licon and poly pad spans on the N and P levels
constexpr int nPadLiconTop   = nPadLiconBottom + liconSize;
constexpr int pPadLiconBottom = pPadLiconTop - liconSize;
constexpr int nPadBottom     = nPadLiconBottom - polyPadEnclosureY;
constexpr int nPadTop        = nPadLiconTop + polyPadEnclosureY;
constexpr int pPadBottom     = pPadLiconBottom - polyPadEnclosureY;
constexpr int pPadTop        = pPadLiconTop + polyPadEnclosureY;

// pin stubs cover these met1 tracks
constexpr int firstPinTrack = 2;
constexpr int lastPinTrack  = 5;

constexpr int trackY(int track) { return trackOffset + trackPitch * track; }
constexpr int trackBottom(int track) { return trackY(track) - mconSize / 2; }
constexpr int trackTop(int track) { return trackY(track) + mconSize / 2; }
constexpr int halfSlotX(int halfSlot) { return halfSlot * sitePitch / 2; }

}  // namespace gorvel::rules
